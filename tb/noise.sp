* gulsa input-referred noise at code 1111, 10 MHz, 100 ohm source included

.include ../spice/gulsa_analog.spice
.include fixture.spice

vdd vdd 0 {vdd}

* the differential test source sits on the plus side, so the input noise is referred to it
vcm cm_src 0 1.0
vdiff srcp cm_src dc 0 ac 1
rsp srcp inp 50
rsn cm_src inn 50
cop outp 0 250f
con outn 0 250f

xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code=15
xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 2f

.control
set num_threads=1
noise v(outp,outn) vdiff lin 1 10meg 10meg 1
setplot noise1
let nv = inoise_spectrum*1e9
let outnv = onoise_spectrum*1e9
echo "noise_nv = $&nv"
echo "output_noise_nv = $&outnv"

* every generator, for the breakdown by device group
set filetype=ascii
write noise_generators.raw all
.endc
.end
