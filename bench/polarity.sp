polarity: hall signal at the sense pair in each phase, matrix, bias amplifier and plate alone
.include ../cells/hall_biasbuf.spice
.include ../cells/hall_spin.spice

vdd vdd 0 dc {vdd}
vref vref 0 dc 2.0
vb b 0 dc 10
.include blocks/phase_matrices.inc

* in-amp inputs
cinp0 inp0 0 2p
cinn0 inn0 0 2p
cinp1 inp1 0 2p
cinn1 inn1 0 2p
cinp2 inp2 0 2p
cinn2 inn2 0 2p
cinp3 inp3 0 2p
cinn3 inn3 0 2p

.options method=gear reltol=1e-4

* the field steps from -10 to +10 mT, which cancels the plate offset. each phase's
* step is referred to the hall voltage that the plate gives for the bias across its
* driven contacts, and signed as the averager demodulates it (+, +, -, -), so every
* phase prints 1 when the matrix is wired as the phase table says
.control
save all
dc vb -10 10 20
let sens = 40.8e-6
let field = 10

let bias0 = v(p0c1) - v(p0c3)
let bias1 = v(p1c2) - v(p1c4)
let bias2 = v(p2c3) - v(p2c1)
let bias3 = v(p3c4) - v(p3c2)
let sense0 = v(inp0) - v(inn0)
let sense1 = v(inp1) - v(inn1)
let sense2 = v(inp2) - v(inn2)
let sense3 = v(inp3) - v(inn3)

let drive0 = mean(bias0)
let drive1 = mean(bias1)
let drive2 = mean(bias2)
let drive3 = mean(bias3)
let polarity0 = (sense0[1] - sense0[0]) / (2*field*sens*drive0)
let polarity1 = (sense1[1] - sense1[0]) / (2*field*sens*drive1)
let polarity2 = -(sense2[1] - sense2[0]) / (2*field*sens*drive2)
let polarity3 = -(sense3[1] - sense3[0]) / (2*field*sens*drive3)

* least of four as (a + b - abs(a - b))/2 in pairs, since compose reads "1 -1" as a
* difference
let low01 = (polarity0 + polarity1 - abs(polarity0 - polarity1))/2
let low23 = (polarity2 + polarity3 - abs(polarity2 - polarity3))/2
let polarity_min = (low01 + low23 - abs(low01 - low23))/2
let drive01 = (drive0 + drive1 - abs(drive0 - drive1))/2
let drive23 = (drive2 + drive3 - abs(drive2 - drive3))/2
let bias_min_v = (drive01 + drive23 - abs(drive01 - drive23))/2

echo "polarity0 = $&polarity0"
echo "polarity1 = $&polarity1"
echo "polarity2 = $&polarity2"
echo "polarity3 = $&polarity3"
echo "bias_min_v = $&bias_min_v"
echo "polarity_min = $&polarity_min"
.endc
.end
