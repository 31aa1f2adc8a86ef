plate phases at 10 mT and 2.0 V
.param field=10 temp_c=25 tcres=1 tchall=0
.temp {temp_c}
.model plate hall_plate tc_res={tcres} tc_hall={tchall} noise=0
vb b 0 {field}

* phase 0: c1 driven, c3 grounded, sense c2 - c4
n0 p0c1 p0c2 p0c3 p0c4 b plate
vp0 p0c1 0 2.0
vn0 p0c3 0 0

* phase 1: c2 driven, c4 grounded, sense c3 - c1
n1 p1c1 p1c2 p1c3 p1c4 b plate
vp1 p1c2 0 2.0
vn1 p1c4 0 0

* phase 2: c3 driven, c1 grounded, sense c2 - c4
n2 p2c1 p2c2 p2c3 p2c4 b plate
vp2 p2c3 0 2.0
vn2 p2c1 0 0

* phase 3: c4 driven, c2 grounded, sense c3 - c1
n3 p3c1 p3c2 p3c3 p3c4 b plate
vp3 p3c4 0 2.0
vn3 p3c2 0 0

.control
op
echo "sense0 = $&v(p0c2)" "$&v(p0c4)"
let s0 = v(p0c2) - v(p0c4)
let s1 = v(p1c3) - v(p1c1)
let s2 = v(p2c2) - v(p2c4)
let s3 = v(p3c3) - v(p3c1)
let ip = -i(vp0)
echo "phase0_v = $&s0"
echo "phase1_v = $&s1"
echo "phase2_v = $&s2"
echo "phase3_v = $&s3"
echo "plate_a = $&ip"
.endc
.end
