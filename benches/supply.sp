ambgmc idle supply current
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1

* settle idle, then average the supply current
foreach code 00 15
  setplot const
  let bit0 = ($code % 2) * vddv
  let bit1 = (floor($code / 2) % 2) * vddv
  let bit2 = (floor($code / 4) % 2) * vddv
  let bit3 = (floor($code / 8) % 2) * vddv
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  tran 0.5n 300n
  meas tran iavg avg i(vdd) from=200n to=300n
  let idd = -iavg * 1000
  echo "idd_ma = $&idd"
  echo "idd_c{$code}_ma = $&idd"
  destroy all
end
.endc
.end
