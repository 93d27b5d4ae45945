apaphasedac datasheet
=====================

apaphasedac is an 8-bit binary-weighted current-steering DAC, built as an analog hard macro for
SKY130. It sinks 0 to 10 uA from its output, with an LSB of 39.2 nA. It sets the weights of the
phase shifters in a wearable zero-IF diversity receiver, and it draws 15.3 uA from the supply at
the typical corner. The full scale is set by a reference of 0.400 V from outside the macro,
applied across a res_high_po string. A 5-bit trim in 1.25% steps takes out the resistor's
process spread. The trim is set once for each part by a tester procedure in Python. The circuit
is explained in the design document, "Design".

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 32 46

   * - Pin
     - Direction
     - Level or range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply
   * - VSS
     - supply
     - 0 V
     - ground
   * - VREF
     - input
     - 0.400 V, temperature-flat, through 1 kOhm
     - full-scale reference. It is a MOS gate and draws no DC current.
   * - D7..D0
     - input
     - CMOS, 0 V or VDD, static
     - data code, D7 the most significant bit
   * - T4..T0
     - input
     - CMOS, 0 V or VDD, static
     - trim code, T4 the most significant bit. Code 16 is the centre, and a higher code gives a
       higher full scale.
   * - IOUT
     - output
     - 0.5 to 1.0 V (compliance)
     - sinks code x 10 uA / 255 from its load
   * - IOUTB
     - output
     - 1.2 V to VDD
     - sinks the complement, (255 - code) x 10 uA / 255, and about 0.28 uA of standing sink
       (the array's keeper unit and five and a half unit sinks), through the dump cascode

The SPICE port order is
``VDD VSS VREF IOUT IOUTB D7 D6 D5 D4 D3 D2 D1 D0 T4 T3 T2 T1 T0``. The characterisation drives
each data and trim pin through 1 kOhm with 2 ns edges. The trim pins are meant to be set before
data is applied. After a change of trim code the reference current moves, and VBN, the array's
gate line, then recovers over several microseconds, so the tester reads the full scale only once
the output has settled. This transition is not characterised.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference VREF, through 1 kOhm
     -
     - 0.400
     -
     - V
   * - Output voltage V(IOUT)
     - 0.5
     -
     - 1.0
     - V
   * - Load on IOUT
     - 50 kOhm to 1.0 V in parallel with 1 pF
     -
     -
     -

The part is trimmed at 27 C and 1.80 V. The characterisation corners are tt (1.80 V, 27 C), ss
(1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, resistors and capacitors low).

Electrical characteristics
--------------------------

The figures below come from one whole sign-off run: ``make check`` by ``.ci/run`` on a clean
clone of commit 76f3a06 with an empty HOME, which ran ``signoff run`` on
``signoff/apaphasedac.toml`` and ``signoff/dac_array.toml``. Its results are in
``build/signoff/apaphasedac/spec/values.csv`` and ``table.md`` beside it. A few figures that no
row judges are bench prints of the same run, and they are marked as such.

Typical is the tt corner. Min and max are taken over tt, ss and ff and, where a row runs them,
over the fixed-seed mismatch samples (10 for DNL and INL, 100 for the unit's mismatch). The
corner that gave each of them is in parentheses. Limits are maxima unless marked min. Each part
is production trimmed at its corner and sample before it is measured, except in the rows whose
conditions name trim codes. The netlist column says what was simulated:

- extracted means the drawn array extracted with capacitance and every other block as a
  schematic
- schematic means every block as a schematic
- model means the Verilog-A model

.. list-table::
   :header-rows: 1
   :widths: 22 24 10 10 10 8 6 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Netlist
   * - Full-scale current after trim
     - code 255, 27 C, 1.80 V
     - 9.943 (ss, -0.566 %)
     - 10.009
     - 10.009 (tt, +0.088 %)
     - 10 ± 1.5 %
     - uA
     - extracted
   * - Full-scale change, 0 C against 27 C
     - code 255, VDD 1.62 and 1.98 V
     - +1.224 (ss)
     - +1.228 to +1.279
     - +1.294 (ss)
     - ±4
     - %
     - extracted
   * - Full-scale change, 70 C against 27 C
     - code 255, VDD 1.62 and 1.98 V
     - -2.301 (ss)
     - -2.281 to -2.258
     - -2.231 (ff)
     - ±4
     - %
     - extracted
   * - Full-scale change with supply
     - code 255, 27 C, VDD 1.62 and 1.98 V against 1.80 V
     - -0.029 (ss)
     - -0.022 to +0.015
     - +0.021 (ss)
     - ±4
     - %
     - extracted
   * - Full-scale current untrimmed
     - code 255, trim code 16 [#print]_
     - 9.000 (ss)
     - 10.009
     - 11.338 (ff)
     - 9.7 to 10.3 at tt
     - uA
     - extracted
   * - Trim range, code 0 against code 16
     - code 255, the corner's supply and temperature [#print]_
     - -18.03 (tt)
     - -18.03
     - -18.00 (ff)
     -
     - %
     - extracted
   * - Trim range, code 31 against code 16
     - code 255, the corner's supply and temperature [#print]_
     - +20.00 (ff)
     - +20.50
     - +20.50 (tt)
     -
     - %
     - extracted
   * - Trim step between neighbouring codes
     - all 32 codes, code 255, the corner's supply and temperature
     - 1.207 (ff)
     - 1.250 to 1.252
     - 1.252 (tt)
     - 1.0 to 1.3
     - %
     - extracted
   * - Largest \|DNL\|
     - all 256 codes, DC [#sum]_
     - 0.032 (ff)
     - 0.224 [#tt]_
     - 0.239 (ss)
     - 0.8 (stretch 0.5)
     - LSB
     - extracted
   * - Largest \|INL\|, endpoint fit
     - all 256 codes, DC [#sum]_
     - 0.032 (ff)
     - 0.150 [#tt]_
     - 0.159 (ss)
     - 1.5
     - LSB
     - extracted
   * - Largest settled code error, endpoint fit
     - transient, codes 0, 255, 128, 127, 64, 63, 1, 170, 85
     - 0.029 (ss)
     - 0.113
     - 0.113 (tt)
     - 1
     - LSB
     - extracted
   * - Output current change over compliance
     - code 255, IOUT held from 0.5 to 1.0 V
     - 0.046 (ss)
     - 0.062
     - 0.074 (ff)
     - 0.5
     - LSB
     - extracted
   * - Output voltage at code 255
     - stated load [#print]_
     - 0.497 (ss)
     - 0.500
     - 0.511 (ff)
     -
     - V
     - extracted
   * - Settling time to 0.5 LSB
     - code 0 to 255, stated load
     - 1.257 (ss)
     - 1.348
     - 1.656 (ff)
     - 5
     - us
     - extracted
   * - Glitch peak, wrong way
     - code 0 to 255, stated load
     - 0.229 (tt)
     - 0.229
     - 0.330 (ss)
     - 1
     - LSB
     - extracted
   * - Glitch area, wrong way
     - code 0 to 255, stated load
     - 0.386 (ff)
     - 0.401
     - 0.528 (ss)
     - 1
     - pV.s
     - extracted
   * - Supply current, largest over codes
     - IOUTB returned to VDD, tt only
     -
     - 15.255
     -
     - 30
     - uA
     - extracted
   * - OTA phase margin in the V-to-I loop
     - least over trim codes 0, 16, 31
     - 85.57 (ss)
     - 86.19
     - 86.52 (ff)
     - 55 min
     - deg
     - extracted
   * - Loop unity-gain frequency
     - least over trim codes 0, 16, 31 [#print]_
     - 331 (ss)
     - 468
     - 674 (ff)
     -
     - kHz
     - extracted
   * - Loop gain at 10 Hz
     - least over trim codes 0, 16, 31 [#print]_
     - 67.2 (ss)
     - 70.7
     - 71.7 (ff)
     -
     - dB
     - extracted
   * - Start-up time
     - VDD ramped from 0 V in 10 us at code 255, every node from 0 V, to 1% of final
     - 22.35 (tt)
     - 22.35
     - 28.73 (ss)
     - 50
     - us
     - extracted
   * - Start-up time, slow ramp
     - VDD ramped in 1 ms, timed from VDD reaching the corner's supply, ss and ff only
     - 0 (ss)
     -
     - 0 (ff)
     - 50
     - us
     - extracted
   * - Current left in start-up and pre-charge
     - end of the 1 ms ramp, ss and ff only
     - 13.5 (ss)
     -
     - 33.1 (ff)
     - 50
     - nA
     - extracted
   * - Inner-node excursion beyond the rails
     - 10 us ramp, every unit's mid and steering node, the dump cascode, its servo and
       the off side
     - 28.2 (ss)
     - 34.5
     - 79.6 (ff)
     - 300
     - mV
     - extracted
   * - Headroom, least Vds - Vdsat
     - M1, mirror, cascodes, OTA tail at trim code 31 and the trimmed code, VDD 1.62 V, ss and
       ff only
     - 63.5 (ss)
     -
     - 85.7 (ff)
     - 50 min
     - mV
     - extracted
   * - Unit current mismatch, sigma over mean
     - one LSB unit, 100 samples, array alone, tt and ss only
     - 0.909 (tt)
     - 0.909
     - 0.977 (ss)
     - 1.1
     - %
     - extracted
   * - Model INL against transistor INL
     - largest code-by-code difference, 3 samples a corner, Typ the largest at tt
     - 0.0064 (tt)
     - 0.0072
     - 0.022 (ff)
     - 0.3
     - LSB
     - model

.. [#print] Bench prints of the same run, which no row judges. The untrimmed full scale is judged
   at tt only, and its ss and ff figures come from the ``function`` bench at those corners'
   supply and temperature. The trim range comes from the ``trim_sweep`` bench, the output voltage
   from the operating point of the ``settle`` bench, and the loop figures from ``ota_loop``. At
   ff the untrimmed part at code 31 pulls IOUT below 0.5 V, which is why its range ends at
   +20.00% rather than +20.50%.

.. [#tt] The largest of the ten tt samples.
.. [#sum] The linearity rows add the code-0 current and each bit's current alone on the load
   line. The project row ``superposition`` holds that sum within 0.05 LSB of the model bench's
   256-code sweeps of the same parts: 0.016 to 0.026 LSB over tt, ss and ff, three samples each
   (design notes, "CI time: the linearity rows from code 0 and each bit").

With the stated load the trimmed ss part sits at 0.497 V at code 255, just below the 0.5 V of
the compliance range, because its full scale rises by about 1.2% at 0 C. The trimmed parts took
trim code 16 at tt (two measurements), 25 at ss and 4 at ff (three measurements each).

In the same run ``signoff/dac_array.toml`` gave ``SIGNOFF PASS`` for the drawn array alone. The
array was DRC and LVS clean, and its largest \|DNL\| over 256 codes was 0.350 LSB (ss). The
verdict of ``signoff/apaphasedac.toml`` was ``SIGNOFF OPEN``: every row of the specification was
met, and of the project's rows only the off side's settling and settled error, which stand in
``signoff/pending``, were missed ("Code edges and the off side" below).

Code edges and the off side
---------------------------

The receiver changes codes while it runs. The edge deck (``benches/edges.sp``) starts the trimmed
part from its operating point at code 127 and steps it through 128, 127, 0, 255 and 0, 4 us a
code, 2 ns edges through 1 kOhm, IOUTB on VDD. Glitch impulse is judged on the major carry, 127
to 128 and back: the area of the output's difference from the single-pole step between the two
codes' operating-point levels, with the output's own time constant at the new code, starting at
the edge. The full-scale edges are judged by their excursion beyond the output's level at the
edge against the step, and by settling (the ``settle`` bench). The same run judges the off side
IOUTBI against IOUT, and the servo's loop is measured at VBD (``benches/servo_loop.sp``, trim
code 16). The figures come from the whole run that the electrical characteristics name (array
extracted). Rows marked pending are missed and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 8

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Unit
   * - Glitch impulse, 127 to 128
     - 22.9
     - 86.1
     - 80.7
     - 200 (stretch 20)
     - pV.s
   * - Glitch impulse, 128 to 127
     - 40.2
     - 99.5
     - 81.0
     - 200 (stretch 20)
     - pV.s
   * - Error peak on the carry edges
     - 3.26
     - 4.56
     - 3.54
     - 5
     - LSB
   * - Wrong-way excursion, 255 to 0
     - 1.86
     - 0.37
     - 1.93
     - 5
     - LSB
   * - Wrong-way area, 255 to 0 [#edgeprint]_
     - 0.94
     - 0.23
     - 0.96
     -
     - pV.s
   * - Wrong-way excursion, 0 to 255
     - 0
     - 0.19
     - 0
     - 5
     - LSB
   * - Area against the aligned ideal, 0 to 255 [#edgeprint]_
     - 3419
     - 3866
     - 10522
     -
     - pV.s
   * - Area against the aligned ideal, 255 to 0 [#edgeprint]_
     - 138
     - 336
     - 750
     -
     - pV.s
   * - Off side against IOUT, settled, codes 127, 128, 0 and 255 (pending)
     - 12.0
     - 91.8
     - 3.48
     - 3
     - mV
   * - Off side settling to within 10 mV, longest after an edge (pending)
     - 4 (not within the 4 us code)
     - 4 (not within the 4 us code)
     - 2.13
     - 2
     - us
   * - Off side's offset, largest of codes 0, 127, 128 and 255 over 10 mismatch samples
     - 1.77
     - 1.83
     - 1.72
     - 5
     - mV
   * - Servo phase margin, least of codes 0, 127 and 255
     - 60.7
     - 65.6
     - 69.2
     - 55 min
     - deg
   * - Servo crossover, lowest of codes 0, 127 and 255 [#loopprint]_
     - 128
     - 75
     - 172
     -
     - kHz
   * - Output capacitance, code 0, load not included [#edgeprint]_
     - 2.33
     - 2.31
     - 2.33
     -
     - pF
   * - Output capacitance, code 255, load not included [#edgeprint]_
     - 3.28
     - 3.17
     - 4.27
     -
     - pF
   * - Steering node: coupling to SW less coupling to SWB, largest unit
     - STEER
     - STEER
     - STEER
     - 5
     - aF

.. [#edgeprint] Bench prints of the edge run, which no row judges.
.. [#loopprint] A bench print of the servo's loop run, which no row judges.

The output's own capacitance sets its pole with the 50 kOhm load (157 ns at code 0 and 201 ns at
code 255 at tt, 1 pF load included). Most of it is wiring: in the extracted array IOUT carries
1.76 pF, 1.67 pF of it to VSS (shields and tracks). At code 255 the steering nodes of all 255
units join it through their switches.

A carry moves almost no net charge into the output. On both carry edges about 128 units leave
the off side, so what the off side's level differs from IOUT's while they switch reaches IOUT.
The driver's turn-on and turn-off lines fall together, dummy switches take back the switches'
charge, and small capacitors from the dummies' lines lift the off side over the dip that the
falling lines put on it. The carry's error peak is the gap between the turning-off units' SW and
the turning-on units' SW (break before make), during which the output rises. The off side settles
within 10 mV only at ff: after 0 to 255 it must fall 0.5 V on the drawn IOUTBI track's 1.84 pF,
the dump cascode can only pull it up, and the lvt pull-down conducts only with VBD a threshold
below it, so it lags IOUT, the servo drives VBD past its final level, and the off side undershoots
before the loop (crossover 128 kHz at tt) brings it back (design notes, "Off side after the
five-transistor servo: boosts out, feed-forward resized"). The servo's margin is least at code 255,
where only the standing sink's current runs through the dump cascode.

The carry's impulse depends on the off side's offset. Copies of the tt edge deck with a fixed
offset in series with the servo's IOUT input (carry edges only, 10.5 us, the commit of the whole
run) gave, for the larger of the two carry edges:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Off side against IOUT, mV
     - -5
     - -2.5
     - 0
     - +2.5
     - +5
   * - Carry impulse, larger edge, pV.s
     - 108
     - 74
     - 40
     - 39
     - 72

About 13.5 pV.s a millivolt on either edge. A part at the offset row's limit of 5 mV stays under
110 pV.s, and the 30 samples of the offset row lie within 1.9 mV, under about 70 pV.s.

The worst run of each corner, the edge run itself, was run again with the inner nodes saved
(IOUT, IOUTBI, VBD, VBN, VBC, SW7, SWB7, SWD7, SW6, SWB6, SWD6, SW3, SW0, SWB0 and the steering
nodes of a bit-7 unit and of the bit-0 unit, 0.2 ns steps). Every code starts from its operating
point and the output does not drift over the first microsecond. VBN moves at most 0.19 mV and VBC
at most 5.6 mV (ff, on 255 to 0). The switch lines stay within 46 mV of the rails (SWB0 at ff),
and the dummies' lines within 41 mV. After 255 to 0 the off side rises ahead of IOUT, by up to
388 mV (ff), and overshoots its final level by up to 140 mV (ff); after 0 to 255 it ends up to
119 mV below its final level (ff). The steering nodes of the units on the off side follow it. At ss, code 0, the steering nodes sit about 0.2 V below the output on
either side, because the switches' gates at 1.62 V leave little overdrive with IOUT at 1.0 V. The
output moves at most 0.004 mV over the record's last 200 ns; the off side at ss still moves by
4.7 mV there, as its pending row says. The servo's loop at its worst code (tt, code 255) crosses
over at 128 kHz with 60.7 degrees of margin.

.. figure:: plot_edges.png

   The carry edges against their ideal step at the corner with the largest area, and the
   full-scale edges' wrong-way excursion at the corner with the largest one.

Trim procedure
--------------

Each part is trimmed once on the tester, at 27 C and 1.80 V with code 255 on D7..D0. IOUT is
either on the stated load, as the sign-off trim bench measures it, or held anywhere within its
compliance range. The procedure is in ``python/apaphasedac/trim.py``. Its function ``choose``
takes the tester's measurement as a function of the trim code and returns the chosen code.

The procedure reads the full scale at code 16 and picks the code whose nominal ratio (1.25% a
code) lands nearest 10 uA. It measures that code, and then steps one code towards 10 uA for as
long as that lowers the error. It makes at most four measurements and keeps the best code. A
reading that is not a finite float, or that lies outside 5 to 20 uA, raises ``TrimError`` and no
code is chosen. For example:

.. code-block:: python

   from apaphasedac.trim import TrimError, choose

   def measure(code):
       tester.set_trim_pins(code)        # T4..T0
       tester.wait_until_settled()       # VBN recovers over several microseconds (Pins)
       return float(tester.read_iout())  # amperes, code 255, 27 C, 1.80 V

   try:
       code, current, readings = choose(measure)
   except TrimError as error:
       reject_part(error)

Here ``tester``, ``set_trim_pins``, ``wait_until_settled``, ``read_iout`` and ``reject_part``
stand for the tester's own calls; the wait is the tester program's to choose. ``current`` is the
full scale at the chosen code, and ``readings`` maps each measured code to its reading. The macro
holds no trim state, so the application must drive the chosen code on T4..T0. Under sign-off the
same procedure runs as the command bench ``trim``, with ngspice as the measurement.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 32

   * - View
     - Files
     - Made by
     - Notes
   * - Schematic SPICE
     - ``spice/apaphasedac.spice`` with ``spice/dac_bias.spice``, ``dac_ota.spice``,
       ``dac_trim.spice``, ``dac_mirror.spice``, ``dac_drive.spice`` and ``dac_array.spice``
     - committed, and ``make netlists`` regenerates and checks ``dac_array.spice`` and
       ``dac_trim.spice``
     - needs the PDK's sky130_fd_pr models. ``dac_array.spice`` already contains the unit cells,
       and ``dac_unit.spice`` is not included again.
   * - Extracted SPICE
     - ``build/signoff/apaphasedac/netlists/dac_array.spice``
     - ``make signoff``
     - Magic's extraction of the drawn array, capacitance only, with the ports of the schematic
       ``dac_array``. It replaces ``spice/dac_array.spice``, and the other blocks stay schematics.
   * - GDS
     - ``build/layout/dac_array.gds``
     - ``make layout``
     - the array alone, with top cell ``dac_array`` and ports labelled on metal 3. Its area is
       0.172 mm2. The GDS is not committed, and the other blocks are not drawn.
   * - Verilog-A model
     - ``model/apaphasedac.va``, compiled to ``build/model/apaphasedac.osdi``
     - ``make model`` (OpenVAF)
     - static transfer only. The parameters come from the model bench (Design, "Verilog-A
       model").

In ngspice (version 45 here) the model is loaded with ``osdi build/model/apaphasedac.osdi`` in
``.spiceinit``, and instantiated as an N device whose model card names the module:

.. code-block:: text

   NDAC vdd 0 vref iout ioutb d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 dacmodel
   .model dacmodel apaphasedac tcal=16

Figures
-------

The plots are PNG files in ``doc/`` beside this document. ``make plots`` drew them from the
outputs of the whole sign-off run at commit 76f3a06 (transistor level, array extracted).

.. figure:: plot_linearity.png

   DNL and INL against code at the worst corner and sample.

.. figure:: plot_fullscale.png

   Trimmed full scale against temperature and supply.

.. figure:: plot_step.png

   The code 0 to 255 step into the stated load, with its glitch.

.. figure:: plot_trim.png

   Full scale over the 32 trim codes.

.. figure:: plot_startup.png

   Start-up from 0 V on every node.

.. figure:: dac_array_layout.png

   The drawn array.

What is not characterised
-------------------------

- Noise is not characterised. No bench runs a noise analysis.
- Glitch impulse is judged on the major carry, 127 to 128 and back, and the full-scale edges by
  their wrong-way excursion and by settling; other code changes are not judged. The full-scale
  areas against an ideal aligned on the output's 50% point are printed only: charge that arrives
  early in a full-scale step and decays with the output's own pole reads there as delay
  (``tests/test_measure.py``, "charge at a full-scale edge reads as delay").
- IOUTB was run at 1.2 V only in a static deck on the schematic at tt and ss (codes 0, 1, 15,
  16, 127, 128, 254 and 255: the off side within -2.7 to +3.6 mV of IOUT at tt and -5.0 to
  +1.5 mV at ss); every row runs with IOUTB on VDD.
- Supply current is judged at tt only, and IOUTB's current is not measured.
- At power-up VBC overshoots its final value before it settles within the start-up time, and
  the reference mirror's OUTHIGH node dips below VSS at ff during the ramp. No row is missed,
  and both stay open in the design notes.
- Changing the trim code while the part runs, supply rejection and VREF other than 0.400 V are
  not characterised. The output capacitance is a bench print at codes 0 and 255 only.
- Only the array is drawn. The other blocks are simulated as schematics, with an estimated
  10 fF on the OTA's sense node as their only wire load.
- DNL and INL rest on 10 fixed-seed mismatch draws, with the same seeds at each corner.
- The crossings of the supply, temperature and passive ranges that the three corners do not
  hold ran once, outside CI, at commit 601f83b, before the dump cascode, its servo, the drivers'
  scaling and the array's shields, and are recorded in "Crossings" rather than in this table.
  Their worst figures there, from that commit, are 2.51 us of settling, 33.6 us of start-up,
  52.1 mV of headroom and 83.4 deg of the reference OTA's phase margin. On the circuit as it
  stands, the off side's servo fails at fs, 1.62 V, 70 C at the lowest codes: it has no loop
  gain at code 0, and the off side is not held within the offset row's 5 mV (19.8 mV below IOUT
  at code 0 and 6.2 mV at code 31, ``servo_loop`` and ``offside_offset`` at that crossing, array
  extracted, commit 495b0d0).
