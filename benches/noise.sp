ambgmc output noise
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5

.control
set num_threads=1

* integrate 1 to 500 MHz at the highest and the lowest code
foreach code 15 00
  setplot const
  let bit0 = ($code % 2) * vddv
  let bit1 = (floor($code / 2) % 2) * vddv
  let bit2 = (floor($code / 4) % 2) * vddv
  let bit3 = (floor($code / 8) % 2) * vddv
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  alter vcode3 dc = $&bit3
  noise v(outp,outn) vsigp dec 40 1meg 500meg
  setplot noise2
  let out_mv = onoise_total * 1000
  if $code eq 15
    echo "output_mv = $&out_mv"
  else
    echo "output_code0_mv = $&out_mv"
  end
  destroy all
end
.endc
.end
