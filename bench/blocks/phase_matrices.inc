* bias amplifier, matrix and plate in each phase, one set a phase, each matrix held in
* its phase by enables at the rails, in voltage mode. the deck gives vdd, vref and the field on b
.model plate_model hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1

iib0 vdd ib0 dc 10u
xa00 vdd 0 vref bhs0 bh0 ib0 0 bls0 0 hall_biasbuf
xspin0 vdd 0 bh0 bhs0 inp0 inn0 p0c1 p0c2 p0c3 p0c4 vdd 0 0 0 0 0 vdd 0 vdd 0 bls0 0 0 0 hall_spin
nplate0 p0c1 p0c2 p0c3 p0c4 b plate_model

iib1 vdd ib1 dc 10u
xa01 vdd 0 vref bhs1 bh1 ib1 0 bls1 0 hall_biasbuf
xspin1 vdd 0 bh1 bhs1 inp1 inn1 p1c1 p1c2 p1c3 p1c4 0 vdd 0 0 0 0 0 vdd 0 vdd bls1 0 0 0 hall_spin
nplate1 p1c1 p1c2 p1c3 p1c4 b plate_model

iib2 vdd ib2 dc 10u
xa02 vdd 0 vref bhs2 bh2 ib2 0 bls2 0 hall_biasbuf
xspin2 vdd 0 bh2 bhs2 inp2 inn2 p2c1 p2c2 p2c3 p2c4 0 0 vdd 0 vdd 0 0 0 vdd 0 bls2 0 0 0 hall_spin
nplate2 p2c1 p2c2 p2c3 p2c4 b plate_model

iib3 vdd ib3 dc 10u
xa03 vdd 0 vref bhs3 bh3 ib3 0 bls3 0 hall_biasbuf
xspin3 vdd 0 bh3 bhs3 inp3 inn3 p3c1 p3c2 p3c3 p3c4 0 0 0 vdd 0 vdd 0 0 0 vdd bls3 0 0 0 hall_spin
nplate3 p3c1 p3c2 p3c3 p3c4 b plate_model
