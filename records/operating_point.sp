ambgmc operating point of the whole filter
.include ../benches/ambgmc_fixture.spice

vsigp sigp 0 dc 0
vsign sign 0 dc 0

.control
set num_threads=1
set width=400

* refer the operating point hints to this run's temperature
alterparam tnode = $temp
reset

* solve at code 0 and keep every node
op
print all > operating_point.txt
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
.endc
.end
