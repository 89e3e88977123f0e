ambgmc bias start-up from supply ramps

.include ../cells/ambgmc_bias.spice

* reference copy on a steady supply for the operating point
vdd0 vdd0 0 {vdd}
xbias0 rext0 vcm0 nbias0 pbias0 ncas0 pcas0 vdd0 0 ambgmc_bias
vref0 rext0 rx0 dc 0
rext0 rx0 0 2k
cpad0 rext0 0 2p

* 1 ms ramp, 2 pF and 15 pF on rext
vslow vslow 0 pwl(0 0 1m {vdd})
xbias1 rext1 vcm1 nbias1 pbias1 ncas1 pcas1 vslow 0 ambgmc_bias
vref1 rext1 rx1 dc 0
rext1 rx1 0 2k
cpad1 rext1 0 2p
xbias2 rext2 vcm2 nbias2 pbias2 ncas2 pcas2 vslow 0 ambgmc_bias
vref2 rext2 rx2 dc 0
rext2 rx2 0 2k
cpad2 rext2 0 15p

* 1 us ramp, 2 pF and 15 pF on rext
vfast vfast 0 pwl(0 0 1u {vdd})
xbias3 rext3 vcm3 nbias3 pbias3 ncas3 pcas3 vfast 0 ambgmc_bias
vref3 rext3 rx3 dc 0
rext3 rx3 0 2k
cpad3 rext3 0 2p
xbias4 rext4 vcm4 nbias4 pbias4 ncas4 pcas4 vfast 0 ambgmc_bias
vref4 rext4 rx4 dc 0
rext4 rx4 0 2k
cpad4 rext4 0 15p

.control
set num_threads=1
echo "startup: operating point"
op
let iop = i(vref0)
set iop = "$&iop"
let iop_ua = 1e6*iop
echo "startup: reference current at the operating point $&iop_ua uA"

* The design current is 58 uA at tt. A core that sits below half of it is
* taken as stuck off, and the run stops here with an error and no figure.
if iop < 29e-6
  echo "startup: reference current below half its design value"
  let no_figure = undefined_vector_stops_run
end

echo "startup: 1 us ramps"
save i(vref3) i(vref4)
tran 1n 4u 0 5n
foreach run 3 4
  meas tran imax_{$run} max i(vref{$run}) from=3.8u to=4u
  meas tran imin_{$run} min i(vref{$run}) from=3.8u to=4u
  let err = 100*max(imax_{$run} - $iop, $iop - imin_{$run})/$iop
  echo "bias_error_pct = $&err"
  echo "bias_error_fast_run{$run}_pct = $&err"
end

echo "startup: 1 ms ramps"
save i(vref1) i(vref2)
tran 10n 1.01m 0 100n
foreach run 1 2
  meas tran imax_{$run} max i(vref{$run}) from=1.0098m to=1.01m
  meas tran imin_{$run} min i(vref{$run}) from=1.0098m to=1.01m
  let err = 100*max(imax_{$run} - $iop, $iop - imin_{$run})/$iop
  echo "bias_error_pct = $&err"
  echo "bias_error_slow_run{$run}_pct = $&err"
end
.endc
.end
