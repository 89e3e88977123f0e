ambgmc common-mode loops and node common modes in the whole filter

.include ambgmc_fixture.spice

* source at vcm through 50 ohm per side
vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* worst figures over both codes, kept as strings across the plots
set node_cm_worst = 0
set line_margin_worst = 10000
foreach code 0 15
  echo "cmfb: operating point at code $code"
  alterparam ncode = $code
  reset
  op

  * common mode of every node pair against vcm
  let cm = 1000*((v(xdut.xchain.xbq1.ap) + v(xdut.xchain.xbq1.an))/2 - v(vcm))
  echo "cm_bq1a_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end
  let cm = 1000*((v(xdut.xchain.b1p) + v(xdut.xchain.b1n))/2 - v(vcm))
  echo "cm_bq1b_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end
  let cm = 1000*((v(xdut.xchain.xbq2.ap) + v(xdut.xchain.xbq2.an))/2 - v(vcm))
  echo "cm_bq2a_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end
  let cm = 1000*((v(xdut.xchain.b2p) + v(xdut.xchain.b2n))/2 - v(vcm))
  echo "cm_bq2b_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end
  let cm = 1000*((v(xdut.xchain.xbq3.ap) + v(xdut.xchain.xbq3.an))/2 - v(vcm))
  echo "cm_bq3a_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end
  let cm = 1000*((v(xdut.xchain.b3p) + v(xdut.xchain.b3n))/2 - v(vcm))
  echo "cm_bq3b_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end
  let cm = 1000*((v(outp) + v(outn))/2 - v(vcm))
  echo "cm_i2v_c$code = $&cm"
  let cm = abs(cm)
  set value = "$&cm"
  if $value > $node_cm_worst
    set node_cm_worst = $value
  end

  * Each line must stay below the level where its CMFB diode turns off,
  * vdd - |Vth,p|, and above the level where the CMFB pair on vcm leaves
  * saturation, vcm - Vth,n. The drawn biquad 3's devices are renumbered,
  * so its lines take the thresholds of biquad 2's CMFBs on the same node,
  * which have the same fingers, density and terminal voltages.
  let vthp = abs(@m.xdut.xchain.xbq1.xcma.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xbq1.xcma.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_bq1a)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_bq1a_c$code = $&line"
  echo "line_margin_bq1a_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end
  let vthp = abs(@m.xdut.xchain.xbq1.xcmb.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xbq1.xcmb.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_bq1b)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_bq1b_c$code = $&line"
  echo "line_margin_bq1b_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end
  let vthp = abs(@m.xdut.xchain.xbq2.xcma.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xbq2.xcma.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_bq2a)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_bq2a_c$code = $&line"
  echo "line_margin_bq2a_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end
  let vthp = abs(@m.xdut.xchain.xbq2.xcmb.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xbq2.xcmb.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_bq2b)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_bq2b_c$code = $&line"
  echo "line_margin_bq2b_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end
  let vthp = abs(@m.xdut.xchain.xbq2.xcma.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xbq2.xcma.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_bq3a)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_bq3a_c$code = $&line"
  echo "line_margin_bq3a_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end
  let vthp = abs(@m.xdut.xchain.xbq2.xcmb.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xbq2.xcmb.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_bq3b)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_bq3b_c$code = $&line"
  echo "line_margin_bq3b_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end
  let vthp = abs(@m.xdut.xchain.xcmo.xdc.msky130_fd_pr__pfet_01v8_lvt[vth])
  let vthn = @m.xdut.xchain.xcmo.xa2.msky130_fd_pr__nfet_01v8_lvt[vth]
  let line = v(xdut.xchain.line_i2v)
  let margin = 1000*min(v(vdd) - vthp - line, line - (v(vcm) - vthn))
  echo "line_i2v_c$code = $&line"
  echo "line_margin_i2v_c$code = $&margin"
  set value = "$&margin"
  if $value < $line_margin_worst
    set line_margin_worst = $value
  end

  * Tian's injections in each loop probe, Tv = -v(drive)/v(line) and Ti from
  * the current into the drive side. The sweeps start far below the loops'
  * dominant poles, so T is real at their first point.
  foreach loop bq1a bq1b bq2a bq2b bq3a bq3b i2v
    echo "cmfb: loop $loop at code $code"
    save v(xdut.xchain.drive_{$loop}) v(xdut.xchain.line_{$loop}) i(v.xdut.xchain.vprobe_{$loop})
    alter v.xdut.xchain.vprobe_{$loop} acmag=1
    ac dec 20 1 1g
    let tv = -v(xdut.xchain.drive_{$loop})/v(xdut.xchain.line_{$loop})
    set name = "tian_{$loop}_c$code"
    wrdata {$name}_tv.txt tv
    alter v.xdut.xchain.vprobe_{$loop} acmag=0
    alter i.xdut.xchain.iprobe_{$loop} acmag=1
    ac dec 20 1 1g
    alter i.xdut.xchain.iprobe_{$loop} acmag=0
    let forward = -i(v.xdut.xchain.vprobe_{$loop})
    let ti = (1 - forward)/forward
    wrdata {$name}_ti.txt ti
    destroy all
  end
  save all
end

echo "node_common_mode_mv = $node_cm_worst"
echo "cmfb_line_margin_mv = $line_margin_worst"
.endc
.end
