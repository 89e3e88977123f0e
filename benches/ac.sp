ambgmc transfer at every code
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5

.control
set num_threads=1

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset
set wr_singlescale
set wr_vecnames

* sweep every code
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  setplot const
  alterparam ncode = $code
  reset
  ac dec 50 100k 2g
  let vout = v(outp) - v(outn)
  set name = "ac_c$code"
  wrdata {$name}.txt vout
  echo "code $code swept"
  destroy all
end
.endc
.end
