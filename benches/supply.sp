ambgmc idle supply current
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* settle idle, then average the supply current
foreach code 00 15
  setplot const
  alterparam ncode = $code
  reset
  tran 0.5n 300n
  meas tran iavg avg i(vdd) from=200n to=300n
  let idd = -iavg * 1000
  echo "idd_ma = $&idd"
  echo "idd_c{$code}_ma = $&idd"
  destroy all
end
.endc
.end
