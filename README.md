# apaphasedac

apaphasedac is a SKY130 hard macro: an 8-bit binary-weighted current-steering DAC that sinks 0 to
10 uA (one LSB is 39.2 nA) from its output. It sets the weights of the phase shifters in a wearable
zero-IF diversity receiver. Every phase shifter has its own DACs, so the macro is built for the
least supply current that meets its linearity: 15.3 uA in all at the typical corner (the
supply_current row of the table below). A bench reference of 0.400 V across a trimmed res_high_po
string sets the full scale, and a 5-bit production trim, set by a tester procedure in Python
(`python/apaphasedac/trim.py`), takes out the resistor's process spread.

Every block is on transistors and every bench runs. The current-source array is drawn
(`layout/dac_array.py`), passes DRC and LVS, and every row of the sign-off simulates its netlist
extracted with capacitance; the other blocks are schematics, and only the OTA's sense node carries
an estimated wire load (10 fF). The Verilog-A model is built and judged against the transistors.
The verdict is `SIGNOFF OPEN`: the off side's settling and settled-error rows listed in
`signoff/pending` are still missed, and the crossings stand there too (Crossings).

## Block diagram

```
                 VDD                          VDD
                  |                            |
     +--------- dac_mirror: M1 and a 1:1 cascoded lvt PMOS mirror ---+
     |            ^ G                                                 | IREF
     |            |                                                   v
VREF -+-> (+) dac_ota (-) <-- SENSE --+                         VBN (replica diode)
          two-stage Miller            |                             |
                                 dac_trim: res_high_po string     dac_array: 255 cascoded
     TOP (source of M1) -------> with 32 geometric taps,          39.2 nA units, steering
                                 5-level tap tree <-- T4..T0      pairs, 32-unit replica,
                                                                  dummy ring (drawn)
 dac_bias: beta multiplier, start-up,                               |        | IOUTBI
 IB for the OTA, VBC and VBCP,          D7..D0 -> dac_drive -> SW/SWB       |    dac_dump: cascode MD,
 VBN and VBC pre-charge,                                            |       |    sink; VBD from
 14.6 pF MIM reservoir on VBC                                      IOUT   IOUTB  dac_servo
```

The OTA forces the selected tap of the string to VREF, so the pass device M1 carries
IREF = VREF / R_tap(T). The PMOS mirror copies IREF into the replica of 32 unit cells, whose gate
voltage VBN biases the 255 units of the array. Bit k steers 2^k units to IOUT or to the off side
IOUTBI, which reaches the IOUTB pin through the dump cascode MD of `dac_dump`; a slow servo (`dac_servo`) holds
IOUTBI at IOUT's level, so that a unit's steering node sits at the same voltage on either side and
a code edge moves no stored charge into the output. The full scale is 255 / 32 x VREF / R_tap(T).

The trim switches sit in the OTA's sense path, not in the current path. The whole string carries
IREF from TOP to VSS, and the transmission-gate tree only connects the chosen tap to the OTA's
input, which draws no current. No switch resistance enters the full scale, so every trim step is
an exact ratio of two parts of one resistor string, 1.25% a code from -18.0% at code 0 to +20.5%
at code 31 (the tap table, which `tests/test_taps.py` holds to within 0.05% at both ends and
every step to 1.247..1.253%). The string is 1 um wide: the kit widens every poly body by the FET
corner's poly CD shift, which moved a 0.35 um string by 3.4% at ss and ff and left the trim one
code from the end of its range at some crossings; at 1 um the shift is 1.1% (design notes, "Trim
range and the poly CD of the FET corners").

A few parts of the circuit answer faults found by running it:

- Each unit has, beside its source (W = 4 um, L = 20 um), cascode and steering pair, a small
  gate capacitor on the cascode's source, which keeps that node below the supply while VBN comes
  up at power-up.
- The bit drivers are cross-coupled NOR pairs, so a switch gate rises only after the other has
  fallen (break before make). SWB's NOR takes the data through a pass gate that delays it as much
  as the data inverter delays SW's, so on a carry the units that turn on and those that turn off
  let go of their old side together. Dummy switches on IOUT (`dac_cancel`) take back the charge
  that the switches move on an edge: most sit on a third line of each driver, NAND(D, SW), whose
  edges come over the part of SW's edge where the switch's channel forms or vanishes, and about
  one in ten on SWB. Cross-coupled NANDs (make before break) were tried and put a 10 LSB
  wrong-way glitch on the 0 to 255 edge. The device that only holds a line low is the size of
  the one that pulls it, and each bit's pair is scaled with its drawn line's capacitance (x4 for
  bits 7 and 6 down to x1 for bits 3 to 0).
- `dac_dump` holds the off side: MD, a native device whose gate VBD a five-transistor OTA
  (`dac_servo`, lvt pair of W = 16 um, L = 8 um) drives from V(IOUT) - V(IOUTBI); a standing sink of
  about 0.28 uA with the array's keeper unit, so that MD conducts at code 255; MIM feed-forward from
  SWB7..SWB1 into VBD in binary steps, so that VBD follows a code step at once; small capacitors
  from SWD7..SWD4 to IOUTBI that lift the off side over the dip that the falling lines put on it at
  an edge; and an lvt pfet that pulls the off side down when VBD falls below it.
- Each unit's steering node leaves its switch strip midway between the SW and SWB gates, away from
  every other SW and SWB shape, so it couples to both lines alike (within 5 aF over the 255 units
  of the extracted array, the row `steer_coupling`, against 121 aF when it ran along the SWB poly
  bar).
- VBC, the cascode gate line, has a 14.6 pF MIM reservoir (eight 30 x 30 um cap_mim_m3_1) that the
  pre-charge fills at start-up, so a full-scale edge moves it by millivolts only. Its diode stack
  stands on three long triode devices, which hold the unit sources' drains at 0.27 V (ss) to
  0.38 V (ff) at the trimmed part's operating point (``signoff sim`` runs of ``settle`` with those
  nodes printed, schematic bias and extracted array), well into saturation, so that a full-scale
  step does not drag VBN through their gate-drain charge.
- At power-up VBC still overshoots its final value, to 1.24 V against 0.94 V at ss, 1.62 V, 0 C
  and to 1.40 V at fs, 1.62 V, 0 C (saved nodes of the crossings' ``startup`` runs), before it
  settles; no row is missed, and the design notes keep it open, as they keep a dip of the
  reference mirror's OUTHIGH node to -0.47 V at ff during the ramp.
- The start-up benches begin with every node at 0 V.

The design notes (`doc/design_notes.rst`) keep each design failure with its cause and fix, and the
design review (`doc/design_review.rst`) keeps the faults found in the plan and in the first circuit,
each with the test or run that covers it.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| VREF | input | 0.400 V from the bench through 1 kOhm, a MOS gate |
| D7..D0 | input | data code, CMOS levels |
| T4..T0 | input | trim code, CMOS levels; code 16 is the centre and a higher code gives a higher full scale |
| IOUT | output | sinks code x 10 uA / 255 from its load (50 kOhm to 1.0 V with 1 pF) |
| IOUTB | output | sinks the complement, returned to VDD |

The SPICE port order of `spice/apaphasedac.spice` is
`VDD VSS VREF IOUT IOUTB D7 D6 D5 D4 D3 D2 D1 D0 T4 T3 T2 T1 T0`.

## Results

The figures below come from one finished whole run: `.ci/run` on a clean clone of commit 76f3a06
(2026-12-26) with an empty HOME on eight cores. Its tests passed (317), `signoff/apaphasedac.toml`
gave `SIGNOFF OPEN` (29 of 31 rows met, the two rows of `signoff/pending` missed, both planted
faults caught, the lock compared) and `signoff/dac_array.toml` gave `SIGNOFF PASS`. The array is
extracted and the other blocks are schematics. The corners are tt 1.80 V 27 C, ss 1.62 V 0 C with
resistors and capacitors high, and ff 1.98 V 70 C with resistors and capacitors low. Linearity
runs 10 fixed-seed samples and the model bench 3 at each corner.

| Row | Limit | Worst | Where | Least | Unit |
|---|---|---|---|---|---|
| fs_trimmed: full scale after the production trim, 27 C, 1.80 V | -1.5 to 1.5 | -0.5657 | ss | -0.0603 (ff) | % |
| fs_drift: full scale over supply and temperature against its trimmed value | -4 to 4 | -2.3015 | ss, 70 C, 1.62 V | 0.010406 (ff) | % |
| dnl: largest \|DNL\| over all codes | at most 0.8 (stretch 0.5) | 0.23927 | ss sample 4 | 0.032398 (ff) | LSB |
| inl: largest \|INL\|, endpoint fit | at most 1.5 | 0.1585 | ss sample 4 | 0.032248 (ff) | LSB |
| compliance: change of the code-255 current over 0.5 to 1.0 V | at most 0.5 | 0.073579 | ff | 0.046436 (ss) | LSB |
| settling: code 0 to 255 to within 0.5 LSB | at most 5 | 1.6555 | ff | 1.2568 (ss) | us |
| supply_current: largest supply current over the codes, IOUTB on VDD | at most 30 | 15.255 | tt | | uA |
| ota_phase_margin: least over trim codes 0, 16 and 31 | at least 55 | 85.57 | ss | 86.522 (ff) | deg |
| startup: supply ramped from 0 V in 10 us, to 1% of final | at most 50 | 28.734 | ss | 22.349 (tt) | us |
| function_fs: output current at code 255, trim code 16 (tt) | 9.7 to 10.3 | 10.009 | tt | | uA |
| function_codes: largest settled code error, endpoint fit | at most 1 | 0.11296 | tt | 0.02939 (ss) | LSB |
| model_inl: model's INL against the transistors', code by code | at most 0.3 | 0.021802 | ff sample 1 | 0.0064205 (tt) | LSB |
| unit_sigma: sigma over mean of one unit, 100 samples | at most 0.011 | 0.0098 | ss | 0.0091 (tt) | |
| headroom: least Vds - Vdsat in the reference stacks, 1.62 V | at least 50 | 63.496 | ss | 85.684 (ff) | mV |
| startup_slow: 1 ms supply ramp, from VDD at the corner's supply | at most 50 | 0 | ss and ff | | us |
| startup_branch: current left in the start-up branches | at most 50 | 33.131 | ff | 13.476 (ss) | nA |
| trim_step: largest step between neighbouring trim codes | at most 1.3 | 1.252 | tt | 1.2496 (ff) | % |
| trim_monotonic: smallest step between neighbouring trim codes | at least 1 | 1.2065 | ff | 1.25 (tt) | % |
| startup_excursion: any inner node of the array, the dump cascode or its servo beyond the rails | at most 300 | 79.629 | ff | 28.206 (ss) | mV |
| glitch_peak: wrong-way excursion on code 0 to 255 | at most 1 | 0.33021 | ss | 0.22942 (tt) | LSB |
| glitch_area: wrong-way area on code 0 to 255 | at most 1 | 0.52815 | ss | 0.38552 (ff) | pV.s |
| model_dnl: the model's own DNL with the trimmed part's bit currents | at most 0.8 | 0.0053186 | tt | | LSB |
| superposition: the linearity rows' sum of bits against the 256-code sweep | at most 0.05 | 0.025711 | ff sample 1 | 0.016102 (ss) | LSB |
| steer_coupling: a unit's steering node to SW less to SWB, largest unit, extracted netlist | at most 5 | 3.2 | one run | | aF |
| glitch_impulse: major carry 127 to 128 and back against the operating-point step | at most 200 (stretch 20) | 99.484 | ss | 40.174 (tt) | pV.s |
| glitch_error_peak: the same edges' largest error | at most 5 | 4.5557 | ss | 3.2601 (tt) | LSB |
| glitch_wrong_way: 0 to 255 and 255 to 0, excursion against the step | at most 5 | 1.9268 | ff | 0.36827 (ss) | LSB |
| offside_error: off side against IOUT at the settled codes | at most 3 | 91.799 | ss | 3.4781 (ff) | mV |
| offside_settle: off side to within 10 mV after an edge | at most 2 | 4 | ss | 2.1258 (ff) | us |
| servo_phase_margin: the servo's loop at codes 0, 127 and 255 | at least 55 | 60.671 | tt | 69.238 (ff) | deg |
| offside_offset: \|V(IOUTBI) - V(IOUT)\| at codes 0, 127, 128 and 255, 10 samples | at most 5 | 1.83 | ss sample 6 | 0.229 (ss) | mV |

The rows offside_error and offside_settle are missed and stand in `signoff/pending`. In the same
run the array alone gave a largest \|DNL\| of 0.34981 LSB (ss sample 5, limit 0.8). The
linearity rows add the code-0 current and each bit's current alone (design notes, "CI time: the
linearity rows from code 0 and each bit"). Settling reads 1.26 to 1.66 us, against 1.12 to 1.42 us
in the whole run at commit 4536a11. Since then SW's longer poly bar couples a little more into
VBN (design notes, "VBN kicked by SW's bar"), and the servo's input pair on IOUT adds about
0.2 pF to the output (2.33 pF at code 0, tt, against 2.13 pF).

### Run time

`make check` took 1094 s (18.2 minutes) on eight cores in the run above. The table gives each
bench's time, summed over its single-thread runs (`make runtimes`: the span from a run folder's
first file to its last). With one run per core these sums are the benches' CPU time, 7958 s in
all. The two-core run was not repeated for this commit: at commit 3c70ab8 `make check` held to
two cores (`taskset -c 0,1`) took 4594 s for 8723 s of bench time, and at that ratio this
commit's benches would take about 4200 s (70 minutes) on two cores, against CI's 100-minute aim.
The off side's offset bench is the new cost: 30 runs of the production trim and four operating
points each, 1280 s.

| Bench | Runs | Seconds, 8 cores (76f3a06) |
|---|---|---|
| model | 9 | 1491 |
| offside_offset | 30 | 1280 |
| linearity | 30 | 941 |
| unit_mismatch | 200 | 862 |
| trim | 21 | 740 |
| edges | 3 | 544 |
| compliance | 3 | 495 |
| function | 3 | 288 |
| trim_sweep | 3 | 238 |
| settle | 3 | 221 |
| servo_loop | 3 | 159 |
| startup | 3 | 118 |
| ota_loop | 3 | 101 |
| supply | 1 | 96 |
| startup_slow | 2 | 91 |
| headroom | 2 | 52 |
| model_bits | 1 | 31 |
| steering | 3 | 0 |
| array_dnl (`signoff/dac_array.toml`) | 30 | 209 |
| all benches | 353 | 7958 |

## Code edges and the off side

![code edges](doc/plot_edges.png)

The edge deck (`benches/edges.sp`) starts the trimmed part from its operating point at code 127
and steps it through 128, 127, 0, 255 and 0 (4 us a code, 2 ns edges through 1 kOhm, IOUTB on
VDD). Glitch impulse is judged on the major carry, 127 to 128 and back, against the single-pole
step between the two codes' operating-point levels from the edge, with the output's own time
constant at the new code; the full-scale edges are judged by their excursion against the step.
The same run judges the off side IOUTBI against IOUT and prints the output's own capacitance at
codes 0 and 255 (2.33 and 3.28 pF at tt, the 1 pF load not included; the servo's pair on IOUT
added about 0.2 pF). The servo's loop is measured at VBD by `benches/servo_loop.sp`, and its
offset by `benches/offside_offset.sp` (operating points at codes 0, 127, 128 and 255, 10
mismatch samples a corner). In the whole run of the results table the carry reads 40 to 99 pV.s,
its error peak 3.3 to 4.6 LSB, the wrong-way excursion 1.9 LSB at most, the servo's margin 60.7 to
69.2 degrees and its offset 1.83 mV at most. The off side settles within 10 mV in 2.13 us at ff,
but at tt and ss it is still 12.0 and 91.8 mV off when the code after 0 to 255 ends; those two
rows stand in `signoff/pending` (design notes, "Off side after the five-transistor servo: boosts
out, feed-forward resized"). Most of the carry's old area came from the driver: the falling line
of a bit that turns on came one inverter ahead of that of a bit that turns off, and for that long
both groups of units sank from IOUT (design notes, "Carry impulse: the turn-on line one inverter
ahead"). The carry's impulse moves by about 13.5 pV.s for each millivolt of the off side's offset
(datasheet, "Code edges and the off side").

The worst run of each corner, the edge run, was run again with the inner nodes saved (IOUT,
IOUTBI, VBD, VBN, VBC, SW7, SWB7, SWD7, SW6, SWB6, SWD6, SW3, SW0, SWB0, and the steering nodes of
a bit-7 unit and of the bit-0 unit): every code starts from its operating point; VBN moves at most
0.19 mV and VBC at most 5.6 mV (ff); the switch lines stay within 46 mV of the rails; the output
moves at most 0.004 mV over the record's last 200 ns, while at ss the off side still moves 4.7 mV
there. After 0 to 255 the off side ends up to 119 mV below its final level (ff) and after 255 to 0
it overshoots by up to 140 mV (ff).

## The drawn array

![dac_array layout](doc/dac_array_layout.png)

`layout/dac_array.py` draws the array with gdstk from the kit's layer numbers and design rules:
a 19 x 19 grid of unit cells, 25.2 x 25.75 um each (about 511 x 491 um with the trunks), where the
17 x 17 centre holds the 255 units, the 32-unit replica and the keeper unit of the off side,
placed so that every bit's centroid and the replica's lie at the array's centre, and a ring of
dummies surrounds them. Each row has a fixed plan of metal 2 tracks: VSS, VBC and VBN over the
source devices, then IOUT, IOUTBI and the sixteen switch lines above them with a VSS shield under
the lowest and between every two of them. Each net has one metal 3 trunk at the left edge, and
each shield its own VSS trunk. Each unit's steering node leaves its switch strip midway between
the SW and SWB gates, so it couples about 15 aF to SW and 12 aF to SWB (at most 5 aF apart over
the 255 units, the row `steer_coupling`); SW's poly bar reaches 0.15 um past its gate, which
adds the 3 aF to SW. In the extracted array IOUT couples 11.3 fF to SW7 and 10.3 fF to SWB7, and
over all bits 1.8 fF more to the SW lines than to the SWB lines; SW7 to SWB7 is 9.5 fF and IOUT to
IOUTBI 13.2 fF, where the unshielded rows had 0.75 pF and 0.52 pF. Every port is labelled on metal 3 in the top cell. `make layout` writes
`build/layout/dac_array.gds` (never committed), and `make layout-plot` draws the picture above.

`signoff/dac_array.toml` signs off the array alone: Magic's full DRC rules and the kit's KLayout
deck, LVS with Magic and netgen against `spice/dac_array.spice`, extraction with capacitance only,
and one row, the array's own DNL over all 256 codes with the replica fed 1.255 uA through 50 MOhm,
which stands for the reference mirror's output resistance, on 10 fixed-seed samples at tt, ss
and ff. Its planted layout fault (`tests/faults/replica_vbc_open.patch`)
leaves the replica's VBC strap open, and the LVS stage catches it.

In the whole run of the results table `signoff run signoff/dac_array.toml` gave `SIGNOFF PASS`
(DRC, LVS, extraction, the row and the fault; area 0.251 mm2, against 0.172 mm2 before the
shields between every two tracks); the couplings above are from its extracted netlist:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the array alone, extracted: largest \|DNL\| over all 256 codes, replica fed with 1.255 uA through 50 MOhm | at most 0.8 | 0.34981 | LSB | ss sample 5 | 0.04649 | 0.34981 | met |

## Crossings

Each block's shortest bench has run once, outside CI, at the ten crossings of the specification's
ranges that the three locked corners do not hold (`make crossings`, configuration
`crossings/crossings.toml`). `doc/crossings.rst` records every run with its trim code, figures and
command. Those runs were made at commit 601f83b, before the dump cascode, its servo, the drivers'
scaling and the array's new shields, and have not been run again on this circuit. At that commit
every row that those benches judge was met at every crossing: settling took at most 2.51 us (ff,
1.98 V, 0 C), start-up at most 33.6 us (fs, 1.62 V, 0 C) and the headroom was at least 52.1 mV
(fs, 1.62 V, 70 C), and the trim picked codes 2 to 27, so at least two codes of range stayed spare
at each end. On the circuit as it stands, the off side's servo fails at fs, 1.62 V, 70 C at the
lowest codes: it has no loop gain at code 0, and the off side is not held within the offset row's
5 mV there (19.8 mV below IOUT at code 0 and 6.2 mV at code 31 in runs of `servo_loop` and
`offside_offset` at that crossing, array extracted, at commit 495b0d0; design notes, "Off side's
servo at fs, 1.62 V, 70 C").

## The model

`model/apaphasedac.va` is a continuous-time Verilog-A model of the macro with its pins: IOUT
sinks the code-0 current plus the bit currents of the bits that are set, with the output
conductance at full scale scaled by the share that is on, and IOUTB sinks the rest. The trim code
scales the full scale by 1.25% a code and VREF scales it in proportion. Its defaults are a
typical part. `make model` compiles it with OpenVAF into `build/model/apaphasedac.osdi`, which
ngspice loads with `osdi build/model/apaphasedac.osdi` in its `.spiceinit`.

The model bench (`python -m apaphasedac.model`, a command bench of `signoff/apaphasedac.toml`)
trims its own part as the tester does, reads the code-0 current, each bit's current and the
output conductance from operating points with the output on the 50 kOhm load line, sweeps all
256 codes on the transistors (array extracted) and on the model, and prints both INLs and DNLs
and the largest code-by-code INL difference (`inl_diff_lsb`). The same sweep checks the
linearity rows: the linearity bench and the array's own bench add the code-0 current and each
bit's current alone rather than sweeping 256 codes, and the project row `superposition` holds
the largest code-by-code difference of INL or DNL between that sum and the sweep to 0.05 LSB
(design notes, "CI time: the linearity rows from code 0 and each bit"). In the whole run of the
results table (three fixed-seed samples at each of tt, ss and ff) the model's INL differed from
the transistors' by at most 0.022 LSB (ff), against the specification's 0.3 LSB and our aim of
0.1 LSB, and the sum of the bits differed from the sweep by at most 0.026 LSB (ff). A project row (`model_dnl`) holds
the model's own DNL at tt to 0.8 LSB, read by the short bench `model_bits` (the same points
without the 256-code sweep), and the planted fault `tests/faults/drive_data_swapped.patch`
swaps D6 and D5 on the bit drivers, which that row catches in the same run (a `signoff sim` of a
patched copy at tt printed 64.0 LSB).

Records too long for CI run on the model: `make records` draws 1,000 parts at each corner with
the unit sigma that the unit_mismatch bench measures there, and trims 1,000 parts spread over the
untrimmed full scales seen in the crossings by the tester's rule. It writes
`doc/records.rst` with the command, date and commit, failures too. The calibration record reads
the trim records that `make crossings` leaves under `build/crossings`.

The macro has no logic that acts during a run: the data and trim codes are static pins and the
bit drivers are transistor cells. No logic bench, flow or logic fault applies.

## Documents

- `doc/datasheet.rst`: pins, operating conditions, electrical characteristics over the corners,
  the trim procedure and the views an integrator gets, with the plots that `make plots` draws
  from a sign-off run folder (`doc/plots.py`).
- `doc/design.rst`: how the circuit works, for a new colleague.
- `doc/design_notes.rst`: every design failure with its cause and fix.
- `doc/design_review.rst`, `doc/crossings.rst`, `doc/records.rst`: the review table and the
  records of runs outside CI.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice,
Magic, netgen and KLayout and the sky130A PDK under `$PDK_ROOT`. It is not part of this repository.
Only a last line of `SIGNOFF PASS` means signed off. `signoff/pending` lists everything that is
still open, each with its figure or its reason, and CI prints it. OpenVAF compiles the model.

On a fresh machine, these two commands do all the set-up that they need:

```
make signoff    # the main job: every configuration in signoff/ signed off whole, then signoff/pending
make test       # the tests of the measurements, the model bench, the records, the plots, the trim procedure, the tap table, the sizing and the layout
```

`make check` runs both, and `.ci/run` installs what CI needs and calls `make check`. The Python
packages (pytest, gdstk, matplotlib) go into a virtual environment under `build/venv`, which the posts of
`signoff/` use too. `make signoff JOBS=n` runs n simulations at a time (the default is the
number of cores, which `taskset` limits too). After a sign-off run, `make runtimes` prints each
bench's time, summed over its single-thread runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, the top `apaphasedac.spice` with instances only; `dac_array.spice` and `dac_trim.spice` are generated by the scripts beside them |
| `layout/` | `dac_array.py`, which draws the array, and `plot.py`, which draws its picture |
| `benches/` | ngspice decks, one for each bench of the specification, and the production trim that each deck runs first |
| `python/apaphasedac/` | gm/ID tables (`gmid.py`), sizing, the tap table, the measurements behind every figure, the tester's trim procedure (`trim.py`), the model bench (`model.py`) and the long records (`records.py`) |
| `model/` | the Verilog-A model |
| `tests/` | pytest cases; records cut from a run in `tests/cases/` (each with a SOURCE line) and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the crossings' configuration and the runner that writes `doc/crossings.rst` |
| `doc/` | the datasheet and its plots, the design document, the design review table, the design notes and the records |

`make gmid` writes gm/ID tables of every sized device to `build/gmid/` at tt, ss and ff.
