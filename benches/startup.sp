ambgmc bias start-up from supply ramps
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* operating point on a steady supply
op
let iop = v(rext) / 2k
let iop_ua = iop * 1e6
let itail = @m.xdut.xchain.xbq1.xv2i.xt1.msky130_fd_pr__nfet_01v8[id]
let itail_ua = itail * 1e6
echo "startup: rext current $&iop_ua uA, V2I tail of biquad 1 $&itail_ua uA"

* A reference below half its 104 uA design current is taken as stuck off,
* and the run stops with an error and no figure.
if iop < 52e-6
  echo "startup: reference current below half its design value"
  let no_figure = undefined_vector_stops_run
end
set iop = "$&iop"
set itail = "$&itail"

* ramp the supply from 0 V in 1 us and in 1 ms, with 2 pF and 15 pF on rext
* The figure is the worse of the rext current and one filter tail's current.
foreach ramp 1u 1m
  foreach pad 2p 15p
    setplot const
    alter cpad c = $pad
    alter @vdd[pwl] = [ 0 0 $ramp $&vddv ]
    save v(rext) @m.xdut.xchain.xbq1.xv2i.xt1.msky130_fd_pr__nfet_01v8[id]
    if $ramp eq 1u
      tran 2n 4u 0 10n
      let tfrom = 3.8u
      let tto = 4u
    else
      tran 100n 1.01m 0 200n
      let tfrom = 1.0098m
      let tto = 1.01m
    end
    let itail_t = @m.xdut.xchain.xbq1.xv2i.xt1.msky130_fd_pr__nfet_01v8[id]
    meas tran vmax max v(rext) from=$&tfrom to=$&tto
    meas tran vmin min v(rext) from=$&tfrom to=$&tto
    meas tran tmax max itail_t from=$&tfrom to=$&tto
    meas tran tmin min itail_t from=$&tfrom to=$&tto
    let rext_error = 100 * max(vmax / 2k - $iop, $iop - vmin / 2k) / $iop
    let tail_error = 100 * max(tmax - $itail, $itail - tmin) / $itail
    let error = max(rext_error, tail_error)
    echo "startup: $ramp ramp, $pad on rext: rext $&rext_error %, tail $&tail_error %"
    echo "bias_error_pct = $&error"
    echo "bias_error_{$ramp}_{$pad}_pct = $&error"
    destroy all
  end
end
.endc
.end
