hall_avg block testbench: held output at every phase edge of the hold window
.include ../../cells/hall_avg.spice

.param ref=1.5
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iib vdd ib dc 10u

* ref moves at the phase edges as the in-amp load on it changes, by the amounts of the
* whole-circuit run at tt (+1.1, +1.0 and -0.1 mV against phase 0)
.param dref1=1.1m dref2=1.0m dref3=-0.1m
vref ref 0 pwl(0 {ref} 10u {ref} 10.2u {ref+dref1} 20u {ref+dref1} 20.2u {ref+dref2}
+ 30u {ref+dref2} 30.2u {ref+dref3} 40u {ref+dref3} 40.2u {ref}
+ 50u {ref} 50.2u {ref+dref1} 60u {ref+dref1} 60.2u {ref+dref2} 70u {ref+dref2} 70.2u {ref+dref3}
+ 80u {ref+dref3} 80.2u {ref} 90u {ref} 90.2u {ref+dref1} 100u {ref+dref1} 100.2u {ref+dref2}
+ 110u {ref+dref2} 110.2u {ref+dref3} 120u {ref+dref3})

* va pattern of avg_tt, three frames
vva va 0 pwl(0 2.1 10u 2.1 10.5u 1.5 20u 1.5 20.5u 1.3 30u 1.3 30.5u 1.9 40u 1.9
+ 40.5u 2.1 50u 2.1 50.5u 1.5 60u 1.5 60.5u 1.3 70u 1.3 70.5u 1.9 80u 1.9
+ 80.5u 2.1 90u 2.1 90.5u 1.5 100u 1.5 100.5u 1.3 110u 1.3 110.5u 1.9 120u 1.9)

.include avg_fixture.inc

.control
save v(out) v(ref) v(th) v(xavg.hold) v(xavg.a4o) i(vdd)
tran 10n 120u

* tracked value at the end of phase 0 of frames 1 and 2, then the hold plateaus
let dout = v(out) - v(ref)
meas tran track1 find dout at=49.9u
meas tran hold1 find dout at=59.9u
meas tran hold2 find dout at=69.9u
meas tran hold3 find dout at=79.9u
meas tran track2 find dout at=89.9u
meas tran hold4 find dout at=99.9u
meas tran hold5 find dout at=109.9u
meas tran hold6 find dout at=119.9u
let step1 = (hold1 - track1)*1e6
let step2 = (hold2 - track1)*1e6
let step3 = (hold3 - track1)*1e6
let step4 = (hold4 - track2)*1e6
let step5 = (hold5 - track2)*1e6
let step6 = (hold6 - track2)*1e6
echo "frame1_phase1_uv = $&step1"
echo "frame1_phase2_uv = $&step2"
echo "frame1_phase3_uv = $&step3"
echo "frame2_phase1_uv = $&step4"
echo "frame2_phase2_uv = $&step5"
echo "frame2_phase3_uv = $&step6"
meas tran idd avg i(vdd) from=80u to=120u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
