ambgmc cut-off drift over temperature
.include ambgmc_fixture.spice

vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep every code at each end of the range and at 27 C
foreach tvalue -40 27 125
  option temp=$tvalue
  if $tvalue < 0
    set tname = "m40"
  else
    set tname = "$tvalue"
  end
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    setplot const
    let bit0 = ($code % 2) * vddv
    let bit1 = (floor($code / 2) % 2) * vddv
    let bit2 = (floor($code / 4) % 2) * vddv
    let bit3 = (floor($code / 8) % 2) * vddv
    alter vcode0 dc = $&bit0
    alter vcode1 dc = $&bit1
    alter vcode2 dc = $&bit2
    alter vcode3 dc = $&bit3
    ac dec 40 1meg 2g
    let vout = v(outp) - v(outn)
    set name = "tc_{$tname}_c$code"
    wrdata {$name}.txt vout
    destroy all
  end
  echo "temperature $tname swept"
end
.endc
.end
