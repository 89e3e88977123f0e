Ideal two-pole loops with Tian probes, written as the gmloop bench writes them

.param sign=1

* transconductor into r1 c1, fed back through rs into c2
.subckt twopole x y g=1m r1=1meg c1=100p rs=1k c2=10p
ggain x 0 c 0 {g}
r1 x 0 {r1}
c1 x 0 {c1}
rs y c {rs}
c2 c 0 {c2}
.ends twopole

* loops opened between their drivers (x) and loads (y)
xgm x_gm y_gm twopole g={sign*1m} r1=1meg c1=159p rs=1k c2=159p
vt_gm y_gm x_gm dc 0 ac 0
it_gm 0 x_gm dc 0 ac 0
xregulator_2p x_regulator_2p y_regulator_2p twopole g=0.3m r1=1meg c1=30p rs=10k c2=10p
vt_regulator_2p y_regulator_2p x_regulator_2p dc 0 ac 0
it_regulator_2p 0 x_regulator_2p dc 0 ac 0
xregulator_15p x_regulator_15p y_regulator_15p twopole g=1m r1=1meg c1=100p rs=20k c2=20p
vt_regulator_15p y_regulator_15p x_regulator_15p dc 0 ac 0
it_regulator_15p 0 x_regulator_15p dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "0" > mismatch_switch.txt

* gm loop, swept from above its 500 Hz dominant pole, with its DC points apart
alter vt_gm acmag=1
ac dec 1 1m 10m
let tv = -v(x_gm)/v(y_gm)
wrdata tian_gm_dc_tv.txt tv
ac dec 20 10k 100meg
let tv = -v(x_gm)/v(y_gm)
wrdata tian_gm_tv.txt tv
alter vt_gm acmag=0
alter it_gm acmag=1
ac dec 1 1m 10m
let forward = -i(vt_gm)
let ti = (1 - forward)/forward
wrdata tian_gm_dc_ti.txt ti
ac dec 20 10k 100meg
let forward = -i(vt_gm)
let ti = (1 - forward)/forward
wrdata tian_gm_ti.txt ti
alter it_gm acmag=0

* regulator loops, swept from far below their dominant poles
foreach loop regulator_2p regulator_15p
  alter vt_{$loop} acmag=1
  ac dec 20 1 1g
  let tv = -v(x_{$loop})/v(y_{$loop})
  wrdata tian_{$loop}_tv.txt tv
  alter vt_{$loop} acmag=0
  alter it_{$loop} acmag=1
  ac dec 20 1 1g
  let forward = -i(vt_{$loop})
  let ti = (1 - forward)/forward
  wrdata tian_{$loop}_ti.txt ti
  alter it_{$loop} acmag=0
end
.endc
.end
