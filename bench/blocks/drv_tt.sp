hall_drv block testbench: reset, then one frame of sequencer outputs
.include ../../cells/hall_drv.spice

.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* sequencer outputs, reset until the rising clock edge at 10 us
vph0 sph0 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 40u 0 40.001u {vddd} 50u {vddd} 50.001u 0)
vph1 sph1 0 pwl(0 0 10u 0 10.001u {vddd} 20u {vddd} 20.001u 0 50u 0 50.001u {vddd})
vph2 sph2 0 pwl(0 0 20u 0 20.001u {vddd} 30u {vddd} 30.001u 0)
vph3 sph3 0 pwl(0 0 30u 0 30.001u {vddd} 40u {vddd} 40.001u 0)
vtrk strk 0 pulse(0 {vddd} 15u 1n 1n 4.999u 10u)
vxfer sxfer 0 pwl(0 0 20u 0 20.001u {vddd} 30u {vddd} 30.001u 0)
vrint srint 0 pwl(0 {vddd} 20u {vddd} 20.001u 0 50u 0 50.001u {vddd})
vsh ssh 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 40u 0 40.001u {vddd} 50u {vddd} 50.001u 0)
vrst srst 0 pwl(0 0 9u 0 9.001u {vddd})
vvalid svalid 0 pwl(0 0 50u 0 50.001u {vddd})
vimode simode 0 0
.include drv_fixture.inc

.control
save vdd bh1 bh2 bh3 bh4 bl1 bl2 bl3 bl4 sa sb lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3
+ rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th i(vdd) i(vddd)
tran 50n 52u
let thr = 0.2*v(vdd)[0]
set vaside = ( lva0 lva1 lva2 lva3 )
set bottom = ( rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 )
set others = ( lref0 lref1 lref2 lref3 az th )
set matrix = ( bh1 bh2 bh3 bh4 bl1 bl2 bl3 bl4 sa sb )
let gap = 1
let lva_lag = 1
let matrix_delay = 1

* crossings of 20 % of vdd: an opening switch is off below it, a closing one conducts above it
foreach te 10e-6 15e-6 20e-6 25e-6 30e-6 35e-6 40e-6 45e-6 50e-6
  let tend = $te + 1e-6
  let lastopen = $te
  let firstclose = tend
  let lastbottom = 0
  let firstlva = 1
  let firstmatrix = 1
  foreach sig $vaside
    meas tran vbefore find v($sig) at=$te
    meas tran vafter find v($sig) at=tend
    if vbefore > thr
      if vafter < thr
        meas tran tf when v($sig)=thr fall=1 td=$te
        let lastopen = max(lastopen, tf)
        let firstlva = min(firstlva, tf)
      end
    end
    if vbefore < thr
      if vafter > thr
        meas tran tr when v($sig)=thr rise=1 td=$te
        let firstclose = min(firstclose, tr)
      end
    end
  end
  foreach sig $bottom
    meas tran vbefore find v($sig) at=$te
    meas tran vafter find v($sig) at=tend
    if vbefore > thr
      if vafter < thr
        meas tran tf when v($sig)=thr fall=1 td=$te
        let lastopen = max(lastopen, tf)
        let lastbottom = max(lastbottom, tf)
      end
    end
    if vbefore < thr
      if vafter > thr
        meas tran tr when v($sig)=thr rise=1 td=$te
        let firstclose = min(firstclose, tr)
      end
    end
  end
  foreach sig $others
    meas tran vbefore find v($sig) at=$te
    meas tran vafter find v($sig) at=tend
    if vbefore > thr
      if vafter < thr
        meas tran tf when v($sig)=thr fall=1 td=$te
        let lastopen = max(lastopen, tf)
      end
    end
    if vbefore < thr
      if vafter > thr
        meas tran tr when v($sig)=thr rise=1 td=$te
        let firstclose = min(firstclose, tr)
      end
    end
  end
  foreach sig $matrix
    meas tran vbefore find v($sig) at=$te
    meas tran vafter find v($sig) at=tend
    if vbefore > thr
      if vafter < thr
        meas tran tf when v($sig)=thr fall=1 td=$te
        let lastopen = max(lastopen, tf)
        let firstmatrix = min(firstmatrix, tf)
      end
    end
    if vbefore < thr
      if vafter > thr
        meas tran tr when v($sig)=thr rise=1 td=$te
        let firstclose = min(firstclose, tr)
        let firstmatrix = min(firstmatrix, tr)
      end
    end
  end
  let gap = min(gap, firstclose - lastopen)
  if lastbottom > 0
    if firstlva < 1
      let lva_lag = min(lva_lag, firstlva - lastbottom)
    end
  end
  if firstmatrix < tend
    let matrix_delay = min(matrix_delay, firstmatrix - $te)
  end
end

* bh and bl of one contact high together
let both = (bh1 gt thr)*(bl1 gt thr) + (bh2 gt thr)*(bl2 gt thr) + (bh3 gt thr)*(bl3 gt thr) + (bh4 gt thr)*(bl4 gt thr)
let overlap = vecmax(both)

meas tran idd avg i(vdd) from=10u to=50u
meas tran iddd avg i(vddd) from=10u to=50u
meas tran idd_static avg i(vdd) from=12u to=14u
let min_gap_ns = gap*1e9
let lva_lag_ns = lva_lag*1e9
let matrix_delay_ns = matrix_delay*1e9
let idd_ua = -idd*1e6
let iddd_ua = -iddd*1e6
let idd_static_na = -idd_static*1e9
echo "min_gap_ns = $&min_gap_ns"
echo "lva_lag_ns = $&lva_lag_ns"
echo "matrix_delay_ns = $&matrix_delay_ns"
echo "bh_bl_overlap = $&overlap"
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_static_na = $&idd_static_na"
.endc
.end
