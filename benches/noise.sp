ambgmc output noise
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* integrate 1 to 500 MHz at the highest and the lowest code
foreach code 15 00
  setplot const
  alterparam ncode = $code
  reset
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
