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
  alterparam tnode = $tvalue
  if $tvalue < 0
    set tname = "m40"
  else
    set tname = "$tvalue"
  end
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    setplot const
    alterparam ncode = $code
    reset
    option temp=$tvalue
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
