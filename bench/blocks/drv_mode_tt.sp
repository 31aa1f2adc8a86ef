hall_drv block testbench: mode latch and valid through power-up, reset and release
.include ../../cells/hall_drv.spice

.options method=gear reltol=1e-4
.param mode=1

* vdd ramps from 1 us to 11 us, vddd stays off until 40 us, as in the powerup bench
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vddd vddd 0 pwl(0 0 40u 0 50u {vddd})

* sequencer held in reset, its outputs on vddd
vph0 sph0 vddd 0
vph1 sph1 0 0
vph2 sph2 0 0
vph3 sph3 0 0
vtrk strk 0 0
vxfer sxfer 0 0
vrint srint vddd 0
vsh ssh vddd 0

* reset released at 60 us and asserted again at 80 us, valid from 70 us to 80 us
vrst srst 0 pwl(0 0 60u 0 60.001u {vddd} 80u {vddd} 80.001u 0)
vvalid svalid 0 pwl(0 0 70u 0 70.001u {vddd} 80.01u {vddd} 80.011u 0)

* imode tied to mode from power-up, flipped for 4 us in reset and again after release
.param high={mode*vdd} low={(1-mode)*vdd}
vimode simode 0 pwl(0 0 1u 0 11u {high} 52u {high} 52.001u {low} 56u {low} 56.001u {high}
+ 65u {high} 65.001u {low})
.include drv_fixture.inc

.control
save vdd vddd im vld imode rst_n valid i(vdd)
let errors = 0
let vld_errors = 0
let follow = 0
let vld_delay = 0
let idd_static = 0
let idd_absent = 0

foreach pass 1 0
  if $pass = 0
    alterparam mode = 0
    reset
  end
  tran 20n 90u
  let supply = v(vdd)[length(v(vdd))-1]
  let level = v(im)/supply

  * im against the mode pin, at the points named: power-up with vddd absent, reset,
  * the flips in reset, held after release, and reset again
  foreach t 20e-6 39e-6 51e-6 59e-6 69e-6 79e-6
    meas tran imlevel find level at=$t
    if $pass = 1
      if imlevel < 0.9
        let errors = errors + 1
        echo "im low at $t, pass $pass"
      end
    else
      if imlevel > 0.1
        let errors = errors + 1
        echo "im high at $t, pass $pass"
      end
    end
  end
  foreach t 55e-6 85e-6
    meas tran imlevel find level at=$t
    if $pass = 1
      if imlevel > 0.1
        let errors = errors + 1
        echo "im high at $t, pass $pass"
      end
    else
      if imlevel < 0.9
        let errors = errors + 1
        echo "im low at $t, pass $pass"
      end
    end
  end

  * im's delay from the reset pin falling at 80 us
  let half = 0.5*supply
  if $pass = 1
    meas tran tim when v(im)=half fall=1 td=80u
  else
    meas tran tim when v(im)=half rise=1 td=80u
  end
  let follow = max(follow, tim - 80e-6)

  * vld low through power-up and reset, high with valid
  meas tran vldpeak max v(vld) from=0 to=69.9u
  if vldpeak > 0.2*half
    let vld_errors = vld_errors + 1
    echo "vld high before valid, pass $pass, peak $&vldpeak V"
  end
  meas tran vldon find v(vld) at=75u
  meas tran vldoff find v(vld) at=85u
  if vldon < 1.8*half
    let vld_errors = vld_errors + 1
    echo "vld low with valid, pass $pass"
  end
  if vldoff > 0.2*half
    let vld_errors = vld_errors + 1
    echo "vld high after reset, pass $pass"
  end
  meas tran tvld when v(vld)=half rise=1 td=70u
  let vld_delay = max(vld_delay, tvld - 70e-6)

  meas tran idd_run avg i(vdd) from=62u to=69u
  meas tran idd_valid avg i(vdd) from=72u to=79u
  meas tran idd_open avg i(vdd) from=20u to=39u
  let idd_static = max(idd_static, max(-idd_run, -idd_valid))
  let idd_absent = max(idd_absent, -idd_open)
end

let im_follow_ns = follow*1e9
let vld_delay_ns = vld_delay*1e9
let idd_static_na = idd_static*1e9
let idd_vddd_absent_ua = idd_absent*1e6
echo "mode_errors = $&errors"
echo "vld_errors = $&vld_errors"
echo "im_follow_ns = $&im_follow_ns"
echo "vld_delay_ns = $&vld_delay_ns"
echo "idd_static_na = $&idd_static_na"
echo "idd_vddd_absent_ua = $&idd_vddd_absent_ua"
.endc
.end
