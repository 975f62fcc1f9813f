* one res_high_po_1p41 unit turned round, and nine units alternating between two nodes

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* one unit each way, driven from the same side, body pin on vss as in the core
v_forward forward 0 dc 1 ac 1
x_forward forward 0 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
v_reverse reverse 0 dc 1 ac 1
x_reverse 0 reverse 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1

* nine units between srcp and srcn, r0 on srcn for five and on srcp for four, as XRD0 to XRD8
vp srcp 0 dc 1.2 ac 1
vn srcn 0 dc 1.0 ac 0
x_rd0 srcn srcp 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd1 srcp srcn 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd2 srcn srcp 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd3 srcp srcn 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd4 srcn srcp 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd5 srcp srcn 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd6 srcn srcp 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd7 srcp srcn 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1
x_rd8 srcn srcp 0 sky130_fd_pr__res_high_po_1p41 L=4 mult=1 m=1

.control
set num_threads=1
op
let r_forward = 1/abs(i(v_forward))
let r_reverse = 1/abs(i(v_reverse))
let r_nine = 0.2/abs(i(vn))
echo "r_forward = $&r_forward"
echo "r_reverse = $&r_reverse"
echo "r_nine = $&r_nine"

* admittance of the driven terminal, and each group node's capacitance to vss (row sums)
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let admittance_difference = abs(i(v_forward) - i(v_reverse))/abs(i(v_forward))
let c_forward_ff = abs(imag(i(v_forward)))/w*1e15
let c_reverse_ff = abs(imag(i(v_reverse)))/w*1e15
let c_srcp_ff = abs(imag(i(vp) + i(vn)))/w*1e15
echo "admittance_difference = $&admittance_difference"
echo "c_forward_ff = $&c_forward_ff"
echo "c_reverse_ff = $&c_reverse_ff"
echo "c_srcp_ff = $&c_srcp_ff"
alter vp ac = 0
alter vn ac = 1
ac lin 1 100meg 100meg
let c_srcn_ff = abs(imag(i(vp) + i(vn)))/(2*pi*100e6)*1e15
echo "c_srcn_ff = $&c_srcn_ff"
.endc
.end
