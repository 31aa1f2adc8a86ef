* averager enables through 1 kohm, block and load
* opening edges at the phase edge, bottom plate first, closing edges 60 ns late
vlva0 elva0 0 pulse(0 {vdd} 5.06u 1n 1n 4.95u 40u)
vlva1 elva1 0 pulse(0 {vdd} 15.06u 1n 1n 4.95u 40u)
vlva2 elva2 0 pulse(0 {vdd} 25.06u 1n 1n 4.95u 40u)
vlva3 elva3 0 pulse(0 {vdd} 35.06u 1n 1n 4.95u 40u)
vlref0 elref0 0 pulse({vdd} 0 5.02u 1n 1n 15.03u 40u)
vlref1 elref1 0 pulse({vdd} 0 15.02u 1n 1n 5.03u 40u)
vlref2 elref2 0 pulse({vdd} 0 25.02u 1n 1n 5.03u 40u)
vlref3 elref3 0 pulse({vdd} 0 35.02u 1n 1n 5.03u 40u)
vrref0 erref0 0 pulse({vdd} 0 10u 1n 1n 20.05u 40u)
vrref1 erref1 0 pulse({vdd} 0 20u 1n 1n 10.05u 40u)
vrref2 erref2 0 pulse({vdd} 0 10u 1n 1n 20.05u 40u)
vrref3 erref3 0 pulse({vdd} 0 10u 1n 1n 30.05u 40u)
vrsn0 ersn0 0 pulse(0 {vdd} 20.06u 1n 1n 9.93u 40u)
vrsn1 ersn1 0 pulse(0 {vdd} 20.06u 1n 1n 9.93u 40u)
vrsn2 ersn2 0 pulse(0 {vdd} 10.06u 1n 1n 19.93u 40u)
vrsn3 ersn3 0 pulse(0 {vdd} 10.06u 1n 1n 29.93u 40u)
vth eth 0 pulse({vdd} 0 10u 1n 1n 30.05u 40u)
* a4 starts in reset for the first half phase
vaz eaz 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 10.06u 0 10.061u {vdd} 20u {vdd} 20.001u 0
+ 50.06u 0 50.061u {vdd} 60u {vdd} 60.001u 0 90.06u 0 90.061u {vdd} 100u {vdd} 100.001u 0)

rlva0 elva0 lva0 1k
rlva1 elva1 lva1 1k
rlva2 elva2 lva2 1k
rlva3 elva3 lva3 1k
rlref0 elref0 lref0 1k
rlref1 elref1 lref1 1k
rlref2 elref2 lref2 1k
rlref3 elref3 lref3 1k
rrref0 erref0 rref0 1k
rrref1 erref1 rref1 1k
rrref2 erref2 rref2 1k
rrref3 erref3 rref3 1k
rrsn0 ersn0 rsn0 1k
rrsn1 ersn1 rsn1 1k
rrsn2 ersn2 rsn2 1k
rrsn3 ersn3 rsn3 1k
raz eaz az 1k
rth eth th 1k

* mode, static. a deck sets .param imode=1 after this include for current mode
.param imode=0
vim eim 0 {imode*vdd}
rim eim im 1k
cim im 0 50f

xavg vdd 0 va ref out ib lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3
+ rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3 az th im hall_avg
cload out 0 5p
