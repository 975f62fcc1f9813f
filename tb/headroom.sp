* gulsa headroom of the signal stack at codes 0000 and 1111

.include ../spice/gulsa_analog.spice
.include fixture.spice

.param code=15
vdd vdd 0 {vdd}

vsp srcp 0 dc 1.0
vsn srcn 0 dc 1.0
rsp srcp inp 50
rsn srcn inn 50
cop outp 0 250f
con outn 0 250f

xdrive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk vdd 0
+ static_drive code={code}

xdut inp inn outp outn gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0
+ half cal_en cmp_clk cmp bias_ok vdd 0 gulsa_analog
ccmp cmp 0 2f
cok bias_ok 0 2f

.control
set num_threads=1
foreach c 0 15
  alterparam code=$c
  reset
  op
  let vsrc = v(xdut.xopen.srcp)
  let vsn = v(xdut.xopen.xcore.snp)
  echo "src_c$c = $&vsrc"
  echo "sn_c$c = $&vsn"
  let margin = abs(@m.xdut.xopen.xcore.xmtp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat = abs(@m.xdut.xopen.xcore.xmtp.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_tail_c$c = $&margin"
  echo "vdsat_tail_c$c = $&vdsat"
  let margin = abs(@m.xdut.xopen.xcore.xmip.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmip.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat = abs(@m.xdut.xopen.xcore.xmip.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_pair_c$c = $&margin"
  echo "vdsat_pair_c$c = $&vdsat"
  let margin = abs(@m.xdut.xopen.xcore.xmsap.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmsap.msky130_fd_pr__nfet_01v8[vdsat])
  let vdsat = abs(@m.xdut.xopen.xcore.xmsap.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_steer_c$c = $&margin"
  echo "vdsat_steer_c$c = $&vdsat"
  let margin = abs(@m.xdut.xopen.xcore.xmcap.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmcap.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let vdsat = abs(@m.xdut.xopen.xcore.xmcap.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "margin_cascode_c$c = $&margin"
  echo "vdsat_cascode_c$c = $&vdsat"
  let margin = abs(@m.xdut.xopen.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xopen.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vdsat = abs(@m.xdut.xopen.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "margin_pcascode_c$c = $&margin"
  echo "vdsat_pcascode_c$c = $&vdsat"
  let margin = abs(@m.xdut.xopen.xcore.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xopen.xcore.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat = abs(@m.xdut.xopen.xcore.xmpp.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin_psource_c$c = $&margin"
  echo "vdsat_psource_c$c = $&vdsat"
end
.endc
.end
