* m and mult on the kit's resistor and MIM subcircuits, as xschem netlists them

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* xschem writes m=@mult, so an m attribute never reaches the netlist
v_unit unit 0 1
x_unit unit 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
v_mult8 mult8 0 1
x_mult8 mult8 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=8 m=8

* eight separate units
v_eight eight 0 1
x_eight1 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight2 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight3 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight4 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight5 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight6 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight7 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_eight8 eight 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1

* a 25 x 25 MIM alone and with MF=6
v_mim1 mim1 0 dc 0 ac 1
x_mim1 mim1 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1
v_mim6 mim6 0 dc 0 ac 1
x_mim6 mim6 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=6 m=6

.control
set num_threads=1
op
let r_unit = 1/abs(i(v_unit))
let r_mult8 = 1/abs(i(v_mult8))
let r_eight = 1/abs(i(v_eight))
echo "r_unit = $&r_unit"
echo "r_mult8 = $&r_mult8"
echo "r_eight = $&r_eight"
ac lin 1 1meg 1meg
let c_mim1_pf = abs(imag(i(v_mim1)))/(2*pi*1e6)*1e12
let c_mim6_pf = abs(imag(i(v_mim6)))/(2*pi*1e6)*1e12
echo "c_mim1_pf = $&c_mim1_pf"
echo "c_mim6_pf = $&c_mim6_pf"
.endc
.end
