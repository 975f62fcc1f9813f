* gulsa headroom of the signal stack and the bias strings at codes 0000 and 1111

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

* Each device is its whole ngspice path in lower case. signoff rewrites a path that starts at the
* extracted core's instance as a node name, so every path starts at xdut. The extraction keeps
* the schematic's names but may swap drain and source, so the margin uses |vds| and a device
* whose vds is negative is judged on its gate-drain voltage.
set devices = (
+ xdut.xopen.xcore.xmtp.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmip.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmsap.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmcap.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xml0p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xml1p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xml2p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xml3p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmcl0p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcl1p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcl2p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcl3p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmd0p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmd1p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmd2p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmd3p.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmcd0p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcd1p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcd2p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcd3p.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmpcp.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xcore.xmpp.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xcore.xmtn.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmin.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmsan.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmcan.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xml0n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xml1n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xml2n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xml3n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmcl0n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcl1n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcl2n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcl3n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmd0n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmd1n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmd2n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmd3n.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcore.xmcd0n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcd1n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcd2n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmcd3n.msky130_fd_pr__nfet_01v8_lvt
+ xdut.xopen.xcore.xmpcn.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xcore.xmpn.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xbias.xm3.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xbias.xm4.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xcore.xmblp.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xcore.xmbln.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xbias.xm6.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xbias.xm18.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm28.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xbias.xm29.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm30.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm31.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm32.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xbias.xm33.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xbias.xm10.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm11.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm12.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xbias.xm17.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcmfb.xmpm.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xcmfb.xmnm1.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcmfb.xmnm2.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcmfb.xmnv.msky130_fd_pr__nfet_01v8
+ xdut.xopen.xcmfb.xmpv.msky130_fd_pr__pfet_01v8_lvt
+ xdut.xopen.xcmfb.xmpd.msky130_fd_pr__pfet_01v8
+ xdut.xopen.xcmfb.xmpdc.msky130_fd_pr__pfet_01v8_lvt
+ )

* a device more than this far below its threshold is off at the code and is skipped
let off_below = 0.2

foreach code 0 15
  set label = c4
  if $code eq 0
    set label = c0
  end
  alterparam code=$code
  reset
  op

  let worst = 1e6
  set worst_device = none
  set unread = 0
  foreach device $devices
    * a read that fails leaves the old value, so each starts from a value no device gives
    let vds = 1e30
    let vgs = 1e30
    let vth = 1e30
    let vdsat = 1e30
    let vds = @m.{$device}[vds]
    let vgs = @m.{$device}[vgs]
    let vth = @m.{$device}[vth]
    let vdsat = @m.{$device}[vdsat]
    if vds + vgs + vth + vdsat gt 1e29
      echo "$label unreadable $device"
      set unread = 1
    else
      let overdrive = vgs - vds * (vds lt 0) - vth
      let margin = 1000 * (abs(vds) - vdsat)
      if overdrive lt -off_below
        echo "$label off $device"
      else
        echo "$label $device vds $&vds vdsat $&vdsat margin $&margin mV"
        if margin lt worst
          let worst = margin
          set worst_device = $device
        end
      end
    end
  end

  * no figure once a device could not be read, so the row fails
  if $unread eq 0
    echo "margin_$label = $&worst"
    echo "$label worst device $worst_device"
  end
end
.endc
.end
