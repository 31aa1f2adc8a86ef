Spinning-current Hall front end
===============================

The front end biases a four-contact Hall plate at 2.0 V, spins the plate current through four
phases at 100 kHz and amplifies the sense voltage by about 100 in a three-op-amp
instrumentation amplifier with a 5-bit gain trim. A switched-capacitor averager demodulates
and averages the four phases, so that the plate offset and the amplifier offset cancel within
each 40 us frame. OUT - OUTREF then carries 100 times the Hall voltage, which is 8.16 mV/mT
once trimmed, and holds it for most of the next frame.

It is built on IHP SG13G2 with high-voltage MOS devices, rppd and rsil resistors and MIM
capacitors. The four-phase sequencer is SystemVerilog on the kit's standard cells at the core
supply VDDD. The top cell is ``hall_frontend`` (``cells/hall_frontend.spice``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Pin
     - Level
     - Function
   * - VDD, VSS
     - 3.0 to 3.6 V, 0 V
     - analog supply, shared with digital logic
   * - VDDD
     - 1.08 to 1.32 V
     - core supply of the sequencer
   * - VREF
     - 2.0 V
     - reference, loaded by gates and a 400 kOhm divider
   * - CLK
     - VDDD CMOS
     - 100 kHz phase clock
   * - RST_N
     - VDDD CMOS
     - asynchronous reset, active low
   * - TRIM0 to TRIM4
     - VDD CMOS, static
     - gain code, 16 nominal, 0.5 % of gain a step
   * - C1 to C4
     - analog
     - plate contacts in clockwise order
   * - OUT, OUTREF
     - analog
     - held output and its reference, OUT - OUTREF = 100 VH
   * - VALID
     - VDDD CMOS
     - asserted once OUT holds the first whole frame after reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Parameter
     - Range
     - Unit
   * - Analog supply VDD
     - 3.0 to 3.6
     - V
   * - Core supply VDDD
     - 1.08 to 1.32
     - V
   * - Temperature
     - -40 to 125
     - C
   * - Reference VREF
     - 2.0
     - V
   * - Clock frequency
     - 100
     - kHz
   * - Field range
     - -15 to +15
     - mT
   * - Plate: resistance between opposite contacts, sensitivity
     - 4, 40.8 (spread 5 %)
     - kOhm, uV/(mT V)
   * - Load on OUT and OUTREF
     - 5
     - pF

Operation
---------

Each phase lasts one CLK period. The matrix connects the plate as in the table below, BH
driven at VREF through the Kelvin line and BL at VSS. The first half of a phase (CLK high)
lets VA settle, and the second half (CLK low) is the averager's track window for that phase.
Its sample is taken on the next rising edge of CLK, and the matrix moves at least 50 ns
later.

.. list-table::
   :header-rows: 1

   * - Phase
     - BH
     - BL
     - INP
     - INN
     - Sign
   * - 0
     - C1
     - C3
     - C2
     - C4
     - \+
   * - 1
     - C2
     - C4
     - C3
     - C1
     - \+
   * - 2
     - C3
     - C1
     - C2
     - C4
     - \-
   * - 3
     - C4
     - C2
     - C3
     - C1
     - \-

Summed with these signs, a frame gives four times the Hall voltage, while the plate offset
cancels between phases 0 and 1 and the amplifier offset between phases 0 and 2. The averager
transfers phases 0 and 1 together into its integrator A4 and phases 2 and 3 as they are
taken. A4 is reset in phase 1. The output buffer A5 tracks A4 in phase 0 and holds from the
start of phase 1 to the end of the frame.

RST_N low puts phase 0 on the matrix, A4 in reset and A5 tracking A4, with VALID low. After
RST_N rises the sequencer starts a whole phase 0 on the third rising edge of CLK. VALID is
asserted at the start of phase 1 of the second frame, when A5 holds the first whole frame's
result. While VDDD is absent every matrix switch is held open.

Held output
-----------

OUT - OUTREF carries the result of frame k through phases 1 to 3 of frame k + 1 and is
updated in phase 0 of frame k + 2. REF moves by about 1 mV at every clock edge as the
in-amp's load on it changes with the matrix, and OUT follows REF through A5. OUT - OUTREF
therefore shows excursions of up to 1.94 mV after an edge and settles within 4 us of it. It
must be sampled in the last microsecond before a clock edge while A5 holds, which is 4 to 5 us
after any edge of phases 1 to 3. The testbenches read it 4.8 us into phase 1.

The settled levels of the three held phases agree within 20 uV at tt and ss_cold (spin at tt,
``build/runs/spin_hold``, extracted in-amp). At 125 C the leakage of the hold node lets them
drift by 55 uV (ss_hot) and 92 uV (ff_hot) over the 20 us of phases 1 to 3, which is 0.9 uV at
the plate (spin waveforms, CI on a clean clone of 3f4bd25, the same circuit).

.. figure:: held_output.png

   OUT - OUTREF and VA - REF at tt over the frame at +10 mT and the update that follows it
   (spin, CI on a clean clone of 9fa823b, extracted in-amp). The shaded spans are A5's hold
   windows and the dashed lines the read instants of the testbenches.

Electrical characteristics
--------------------------

Each figure is the worst at its corner. tt is 3.3 V and 25 C, ss_cold and ss_hot are the slow
process at 3.0 V and -40 or 125 C with worst-case passives, and ff_hot is the fast process at
3.6 V and 125 C with best-case passives. The plate runs with its resistance following
temperature and its Hall coefficient held, so the figures judge the electronic chain.

Every figure comes from CI on a clean clone of commit 9fa823b (``signoff run
signoff/hall.toml``), with hall_inamp extracted from its layout and every other block from
its schematic. The model's block runs also simulate the extracted in-amp. The phase margin
comes from ``signoff sim signoff/hall.toml stability`` at each corner on commit 668ffc4
(schematic). It is the least over every feedback amplifier of the front end, among them A0
in current mode, the least at tt and ss_cold, and hall_tcset's amplifier, which keeps 69.2 to
72.8 degrees. CI on a clean clone of 6bd5a67 gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 36 13 9 9 9 9 15

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - Residual offset at the plate, uV
     - at most 60
     - 0.90
     - 1.70
     - 1.09
     - 1.77
     - spin, transistors
   * - Residual offset, 10 mismatch seeds at tt, worst, uV
     - at most 60
     - 14.22
     -
     -
     -
     - spin, transistors
   * - Sensitivity at code 16, mV/mT
     - 7.5 to 8.8
     - 8.335
     - 8.330
     - 8.335
     - 8.309
     - spin, transistors
   * - Sensitivity after trim, plates at 0.95, 1.0 and 1.05, mV/mT
     - 8.0784 to 8.2416
     - see below
     -
     -
     -
     - trim, transistors
   * - Supply rejection at 1 MHz, input-referred, dB
     - at least 40
     - 50.8
     - 48.4
     - 46.1
     - 52.9
     - psrr, transistors
   * - Gain drift, -40 to 125 C against 25 C, %
     - within 3
     - 0.133
     - 0.058 (-40 C)
     - 0.006 (125 C)
     - 0.344
     - drift, transistors
   * - Noise at 100 kHz, input-referred, nV/rtHz
     - at most 30
     - 20.2
     - 17.8
     - 23.5
     - 23.5
     - noise, transistors, estimate from .noise
   * - Supply current without the plate, mA
     - at most 1.2 (tt)
     - 0.872
     - 0.661
     - 0.958
     - 1.296
     - spin, transistors
   * - Nonlinearity over +-15 mT, worst code, % of full scale
     - at most 0.2
     - 0.00002
     - 0.00002
     - 0.00011
     - 0.00005
     - model
   * - Model against transistors, sensitivity at code 16, %
     - within 2
     - 0.15
     - 0.09
     - 0.23
     - 0.20
     - model
   * - Least phase margin, deg
     - at least 60
     - 65.6
     - 62.7
     - 66.4
     - 65.8
     - stability, transistors
   * - Start-up of the bias reference, us
     - at most 20
     - 0
     - 0
     - 0
     - 0
     - startup, transistors

The supply current is specified at tt alone. ss_cold and ss_hot share process, supply and
passives, so drift covers -40 to 25 C at the first and 25 to 125 C at the second. The noise
figure is an estimate from .noise in the held reset state, with the kT/C of the sampling and
hold capacitors added, because ngspice has no periodic noise analysis.

Full scale is the output of the least-squares line at 15 mT. The nonlinearity is the largest
distance of the model's held output from that line over 31 fields from -15 to +15 mT, the
worst over the 32 trim codes. The model's agreement compares the held output of one frame at
+10 mT, over the field, with one whole-circuit run at the same corner (8.344, 8.347, 8.346
and 8.291 mV/mT on transistors).

.. figure:: transfer.png

   OUT - OUTREF against field at code 16 and its distance from the least-squares line (model
   bench at tt, CI on a clean clone of 9fa823b).

.. figure:: gain_drift.png

   Electronic gain against temperature, referred to 25 C (drift, CI on a clean clone of
   9fa823b, extracted in-amp). The slow process is covered once, its cold half at ss_cold
   and its hot half at ss_hot.

Gain trim
---------

TRIM4 to TRIM0 switch segments of the in-amp's difference-stage resistors, 0.5 % of the
code-16 gain a step. Code 0 gives -8.0 % and code 31 +7.5 % against code 16, which covers a
plate sensitivity spread of 5 % and the chain's own spread.

To trim a part, measure OUT - OUTREF in a field of -10 mT and of +10 mT, each read in the
valid window of the held output, and compute the sensitivity S = (OUT(+10) - OUT(-10)) / 20 mT.
The code nearest the target is then

   code = 16 + round((8.16 mV/mT / S - 1) / 0.005)

clipped to 0 to 31, from a measurement at code 16. A second measurement at the chosen code
confirms it. The project's trim script (``trim/hall_trim.py``) chooses the code on the
real-number model, with parameters from block runs at the corner and the plate's gain, and
confirms the choice with one whole-circuit run.

.. list-table::
   :header-rows: 1

   * - Plate sensitivity
     - Code
     - Model, mV/mT
     - Transistors, mV/mT
   * - 0.95
     - 23
     - 8.177
     - 8.197
   * - 1.0
     - 12
     - 8.148
     - 8.167
   * - 1.05
     - 3
     - 8.160
     - 8.178

The limit is 8.16 mV/mT within 1 % (8.0784 to 8.2416). The figures are from the trim bench at
tt in CI on a clean clone of 9fa823b, with the extracted in-amp. The model reads 0.24 % below
the transistors at tt, so at 0.95 it chose code 23, one above the code that an earlier search
on transistors found (22, 8.158 mV/mT in CI on a clean clone of 3f4bd25).

.. figure:: trim_gain.png

   In-amp gain against trim code at the four corners (the model bench's block runs, CI on a
   clean clone of 9fa823b, extracted in-amp with REF from its buffer).

Layout
------

The instrumentation amplifier is drawn by ``layout/hall_inamp.py`` with the kit's PCells. Its
difference-stage resistors and trim segments and the input pairs of A1 and A2 are placed in
common centroid with dummies. It takes 125000 um2 with 5.65 pF of extracted wiring, is DRC
clean and matches its schematic (``signoff run signoff/hall_inamp.toml``, SIGNOFF PASS in CI
on a clean clone of 9fa823b). Every whole-circuit figure above simulates it extracted.

.. figure:: hall_inamp_layout.png

   hall_inamp as drawn.

The sequencer goes through the stock OpenROAD flow on ihp-sg13g2 (``flow/flow.py``) to a
routed block of 47 cells, 14 of them flip-flops, in a 140 um die. With a 5 % derate the worst
slack is 0.381 ns at the slow corner (1.08 V, 125 C) and 0.130 ns at the fast corner
(1.32 V, -40 C), both hold checks, with no routing violation (flow, CI on a clean clone of
9fa823b).
