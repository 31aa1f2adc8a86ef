hall_drv block testbench: enables held through skewed sequencer edges
.include ../../cells/hall_drv.spice

.options method=gear reltol=1e-4
.param fall_first=5n rise_late=0

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* sequencer outputs of one frame, with every falling output ahead of every rising one
* by fall_first, or behind it by rise_late, so a decode of two outputs sees the skew
vph0 sph0 0 pwl(0 {vddd} {10u-fall_first} {vddd} {10u-fall_first+1n} 0 {40u+rise_late} 0 {40u+rise_late+1n} {vddd} {50u-fall_first} {vddd} {50u-fall_first+1n} 0)
vph1 sph1 0 pwl(0 0 {10u+rise_late} 0 {10u+rise_late+1n} {vddd} {20u-fall_first} {vddd} {20u-fall_first+1n} 0 {50u+rise_late} 0 {50u+rise_late+1n} {vddd})
vph2 sph2 0 pwl(0 0 {20u+rise_late} 0 {20u+rise_late+1n} {vddd} {30u-fall_first} {vddd} {30u-fall_first+1n} 0)
vph3 sph3 0 pwl(0 0 {30u+rise_late} 0 {30u+rise_late+1n} {vddd} {40u-fall_first} {vddd} {40u-fall_first+1n} 0)
vxfer sxfer 0 pwl(0 0 {20u+rise_late} 0 {20u+rise_late+1n} {vddd} {30u-fall_first} {vddd} {30u-fall_first+1n} 0)
vrint srint 0 pwl(0 {vddd} {20u-fall_first} {vddd} {20u-fall_first+1n} 0 {50u+rise_late} 0 {50u+rise_late+1n} {vddd})
vsh ssh 0 pwl(0 {vddd} {10u-fall_first} {vddd} {10u-fall_first+1n} 0 {40u+rise_late} 0 {40u+rise_late+1n} {vddd} {50u-fall_first} {vddd} {50u-fall_first+1n} 0)
vtrk strk 0 pwl(0 0 {15u+rise_late} 0 {15u+rise_late+1n} {vddd} {20u-fall_first} {vddd} {20u-fall_first+1n} 0 {25u+rise_late} 0 {25u+rise_late+1n} {vddd} {30u-fall_first} {vddd} {30u-fall_first+1n} 0 {35u+rise_late} 0 {35u+rise_late+1n} {vddd} {40u-fall_first} {vddd} {40u-fall_first+1n} 0 {45u+rise_late} 0 {45u+rise_late+1n} {vddd} {50u-fall_first} {vddd} {50u-fall_first+1n} 0)
vrst srst 0 pwl(0 0 9u 0 9.001u {vddd})
vvalid svalid 0 pwl(0 0 50u 0 50.001u {vddd})
vimode simode 0 0
.include drv_fixture.inc

.control
save vdd lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3
+ rsn0 rsn1 rsn2 rsn3 az th bh1 bh2 bh3 bh4 bl1 bl2 bl3 bl4 sa sb
set enables = ( lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th bh1 bh2 bh3 bh4 bl1 bl2 bl3 bl4 sa sb )
let glitches = 0
let peak = 0

* an enable that is off before and after an edge must not close the switch between
* pass 1 lets every falling output lead by 5 ns, pass 2 every rising one
foreach pass 1 2
  if $pass = 2
    alterparam fall_first = 0
    alterparam rise_late = -5n
    reset
  end
  tran 50n 52u
  let thr = 0.2*v(vdd)[0]
  foreach te 10e-6 15e-6 20e-6 25e-6 30e-6 35e-6 40e-6 45e-6 50e-6
    let tbefore = $te - 0.5e-6
    let tfrom = $te - 0.1e-6
    let tto = $te + 1e-6
    foreach sig $enables
      meas tran vbefore find v($sig) at=tbefore
      meas tran vafter find v($sig) at=tto
      if vbefore < thr
        if vafter < thr
          meas tran vpeak max v($sig) from=tfrom to=tto
          let peak = max(peak, vpeak)
          if vpeak > thr
            let glitches = glitches + 1
            echo "glitch: $sig at $te, pass $pass, peak $&vpeak V"
          end
        end
      end
    end
  end
end

echo "enable_glitches = $&glitches"
echo "glitch_peak_v = $&peak"
.endc
.end
