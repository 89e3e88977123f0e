ambgmc bias start-up from supply ramps
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1

* operating point on a steady supply
op
let iop = v(rext) / 2k
let iop_ua = iop * 1e6
echo "startup: reference current at the operating point $&iop_ua uA"

* A core below half its 58 uA design current is taken as stuck off, and
* the run stops with an error and no figure.
if iop < 29e-6
  echo "startup: reference current below half its design value"
  let no_figure = undefined_vector_stops_run
end
set iop = "$&iop"

* ramp the supply from 0 V in 1 us and in 1 ms, with 2 pF and 15 pF on rext
foreach ramp 1u 1m
  foreach pad 2p 15p
    setplot const
    alter cpad c = $pad
    alter @vdd[pwl] = [ 0 0 $ramp $&vddv ]
    save v(rext)
    if $ramp eq 1u
      tran 2n 4u 0 10n
      meas tran vmax max v(rext) from=3.8u to=4u
      meas tran vmin min v(rext) from=3.8u to=4u
    else
      tran 100n 1.01m 0 200n
      meas tran vmax max v(rext) from=1.0098m to=1.01m
      meas tran vmin min v(rext) from=1.0098m to=1.01m
    end
    let error = 100 * max(vmax / 2k - $iop, $iop - vmin / 2k) / $iop
    echo "bias_error_pct = $&error"
    echo "bias_error_{$ramp}_{$pad}_pct = $&error"
    destroy all
  end
end
.endc
.end
