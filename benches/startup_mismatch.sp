ambgmc start-up and release with mismatch
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0
vsign sign 0 dc 0

* dead state at dead = 1: start-up detector high, pbias below its live
* level, every cell output at the rail
* At dead = 0 every value is 0 V, the state of a supply ramp from 0 V.
.param dead=0 pbias_dead=0
.ic v(xdut.xloop.sg)={dead*(vdd-0.3)} v(xdut.pbias)={dead*pbias_dead}
.ic v(xdut.xchain.xbq1.ap)={dead*vdd} v(xdut.xchain.xbq1.an)={dead*vdd}
.ic v(xdut.xchain.b1p)={dead*vdd} v(xdut.xchain.b1n)={dead*vdd}
.ic v(xdut.xchain.xbq2.ap)={dead*vdd} v(xdut.xchain.xbq2.an)={dead*vdd}
.ic v(xdut.xchain.b2p)={dead*vdd} v(xdut.xchain.b2n)={dead*vdd}
.ic v(xdut.xchain.b3p)={dead*vdd} v(xdut.xchain.b3n)={dead*vdd}
.ic v(outp)={dead*vdd} v(outn)={dead*vdd} v(xdut.xloop.rp)={dead*vdd} v(xdut.xloop.rn)={dead*vdd}

.control
set num_threads=1

* refer the operating point hints to this run's temperature, code 15
alterparam tnode = $temp
alterparam ncode = 15
reset

* hold pbias 100 mV below its live level in the dead state
op
let pdead = v(xdut.pbias) - 0.1
echo "startup_mismatch: live pbias $&v(xdut.pbias) V, dead state at $&pdead V, live sg $&v(xdut.xloop.sg) V"
alterparam pbias_dead = $&pdead

* release from the dead state for 20 us (case 0), then ramp the supply from
* 0 V in 1 us and in 1 ms, 2 pF on rext
* The figure is the largest common-mode offset from vcm of the biquad nodes,
* the outputs and the Gm loop's replica at the end of each run. A bias that
* latched dead leaves them near vdd.
foreach case 0 1u 1m
  if $case eq 0
    alterparam dead = 1
    reset
  else
    alterparam dead = 0
    reset
    alter @vdd[pwl] = [ 0 0 $case $&vddv ]
  end
  save vcm xdut.xchain.xbq1.ap xdut.xchain.xbq1.an xdut.xchain.b1p xdut.xchain.b1n
  save xdut.xchain.xbq2.ap xdut.xchain.xbq2.an xdut.xchain.b2p xdut.xchain.b2n
  save xdut.xchain.b3p xdut.xchain.b3n outp outn xdut.xloop.rp xdut.xloop.rn
  if $case eq 0
    tran 5n 20u 0 20n
    let tfrom = 19.8u
    let tto = 20u
  end
  if $case eq 1u
    tran 2n 4u 0 10n
    let tfrom = 3.8u
    let tto = 4u
  end
  if $case eq 1m
    tran 100n 1.01m 0 200n
    let tfrom = 1.0098m
    let tto = 1.01m
  end
  let off_a1 = abs((v(xdut.xchain.xbq1.ap) + v(xdut.xchain.xbq1.an)) / 2 - v(vcm))
  let off_b1 = abs((v(xdut.xchain.b1p) + v(xdut.xchain.b1n)) / 2 - v(vcm))
  let off_a2 = abs((v(xdut.xchain.xbq2.ap) + v(xdut.xchain.xbq2.an)) / 2 - v(vcm))
  let off_b2 = abs((v(xdut.xchain.b2p) + v(xdut.xchain.b2n)) / 2 - v(vcm))
  let off_b3 = abs((v(xdut.xchain.b3p) + v(xdut.xchain.b3n)) / 2 - v(vcm))
  let off_out = abs((v(outp) + v(outn)) / 2 - v(vcm))
  let off_rep = abs((v(xdut.xloop.rp) + v(xdut.xloop.rn)) / 2 - v(vcm))
  meas tran m_a1 max off_a1 from=$&tfrom to=$&tto
  meas tran m_b1 max off_b1 from=$&tfrom to=$&tto
  meas tran m_a2 max off_a2 from=$&tfrom to=$&tto
  meas tran m_b2 max off_b2 from=$&tfrom to=$&tto
  meas tran m_b3 max off_b3 from=$&tfrom to=$&tto
  meas tran m_out max off_out from=$&tfrom to=$&tto
  meas tran m_rep max off_rep from=$&tfrom to=$&tto
  compose offsets values $&m_a1 $&m_b1 $&m_a2 $&m_b2 $&m_b3 $&m_out $&m_rep
  let offset_mv = 1000 * vecmax(offsets)
  let rep_mv = 1000 * m_rep
  echo "startup_mismatch: case $case: largest node offset $&offset_mv mV, replica $&rep_mv mV"
  if $case eq 0
    echo "release_offset_mv = $&offset_mv"
  else
    echo "live_offset_mv = $&offset_mv"
    echo "live_offset_{$case}_mv = $&offset_mv"
  end
  destroy all
end
.endc
.end
