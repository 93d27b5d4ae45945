Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that went in.
Entries written before the array was drawn give figures from the schematic. Unless an entry names another run, a
figure comes from ``signoff sim signoff/apaphasedac.toml BENCH --corner CORNER`` with the bench and
corner named beside it, run on the design as it stood at the failure.

OTA bias ratios
---------------

The first OTA mirrored its bias into the tail and the second stage by scaling the width of single
pfet_01v8_lvt devices. A W = 8 um device against a W = 4 um diode gave 1.46 times the diode's
current instead of 2 (scratch runs of the OTA alone at tt). The lvt model's narrow-width terms make
current far from proportional to W at these sizes. Every ratio in ``dac_ota`` is now built from
repeated W = 2 um, L = 2 um units, so a ratio is a count of identical devices.

OTA input pair bulk
-------------------

With the input pair's bulk tied to its tail, the tail left saturation at ff and 70 C, because the
source follows the 0.40 V input and the lvt threshold is lowest there. The bulk now goes to VDD. The
body effect lifts the tail node and keeps the tail device saturated at every corner.

Miller capacitor
----------------

The first compensation, 1.46 pF, was larger than the loop needs. It lowers the unity-gain
frequency, and with it the recovery of the V-to-I loop after a kick, and it costs area. The
capacitor is now 0.88 pF of the kit's MIM with a 100 kOhm res_high_po nulling resistor, which is
above 1/gm of the second stage (82 kOhm at tt, from scratch runs of the OTA alone), so the zero stays in the left half plane.
``ota_loop`` gives 87.0 deg at tt, 86.4 deg at ss and 87.4 deg at ff, with the unity-gain frequency
between 322 kHz and 674 kHz.

Unit source width
-----------------

The first unit used W = 3 um, L = 20 um. The kit's whole mismatch expression
(``python/apaphasedac/sizing.py`` with gm/ID from ``gmid.py``) gives sigma(I)/I of 0.97% at tt but
1.04% at ss, where gm/ID is highest, which is too close to the 1.1% that the
linearity budget rests on once a 30-sample estimate is taken. The unit is now W = 4 um. The
``unit_mismatch`` bench with 30 samples gives 0.95% at tt and 1.02% at ss (the whole run of the
README). The cost is gate area on VBN: 287 gates of W = 4 um, L = 20 um load VBN with roughly
110 pF (287 times the gate capacitance that ``gmid.py`` reports at tt), far above the 12 to 35 pF of
the plan, so the start-up circuit's pre-charge of VBN and VBC is essential, not a refinement.

Production trim in the deck
---------------------------

The control-language trim lost its search state after the first operating point. Every ``op``
starts a new plot, and vectors made with ``let`` belong to the plot in which they were made, so
the trim code and the best error were gone when the next step needed them and ``alterparam``
received an empty value. The search now keeps everything that must outlive an operating point in
shell variables (``set``), and computes with vectors only within one plot.

Trim settling inside the function bench
---------------------------------------

The function bench first switched the trim pins from code 16 to the production code at 2 us and
stepped the data codes right after. At ss the trim moves the reference current by 10%, and VBN,
loaded by about 110 pF and driven by 32 weak-inversion replica units, recovers with a time
constant of roughly 3 us (estimated from the replica's gm, not measured). The code-255 level was still rising when it was read, so the errors
against the endpoint line reached 5.4 LSB (``function`` at ss). The bench now measures the mid-trim
full scale in one transient and runs the trimmed part in a second one that starts from its own
operating point, as a tester leaves the trim pins set before it applies data.

Loop-gain measurement
---------------------

The first ``ota_loop`` bench used a single voltage injection at the pass device's gate. With the
Miller capacitor returned to VSS (the planted fault, run at tt on a patched copy), the ratio of the OTA's output impedance to
the gate's input impedance became a floor of about +5 dB above 10 MHz, so the gain never crossed
unity up to 1 GHz and no margin could be read. The bench now makes both of Middlebrook's
injections, a series voltage and a shunt current at the same point, and ``measure.middlebrook``
combines them. The same fault then gives -46.7 deg at tt.

A second fault tried on the way (the nulling resistor returned to the mirror node) made the OTA
unstable on its own. Its phase rose to +124 deg at the crossing, and the first measurement reported a
margin of 304 deg. A margin more than half a turn from the start is now refused as undecided.

Convergence of the whole circuit's DC sweep
-------------------------------------------

The linearity sweep needed dynamic gmin stepping at every code, even at a point where nothing
changed, so each of the 256 points cost 3 to 4 s with Sparse 1.3 (``linearity`` at tt), about
17 minutes a sample. Three findings brought it to about 40 s (``linearity --samples 0`` at tt, ss
and ff).

- Once the first point of a sweep has needed gmin stepping, nearly every later point needs it
  too. When the first point converges directly, the later ones mostly do. The harness therefore
  gives Newton a starting guess (``.nodeset`` on 22 bias, OTA and mirror nodes), and the linearity
  deck first solves its own operating point and copies those node voltages into the guess
  (``benches/guess_here.inc``) before it sweeps. A fixed guess from tt was not close enough at ss.
- With the 50 kOhm load in place, the output node floats on the array's current, and Newton cycled
  at four codes in ten even from a good start. With the output held by a source it converged at
  every code. The sweep now forces the output onto the load line (1.0 V - 50 kOhm x code x LSB) and
  derives the code from the forced voltage, and the post checks that every measured current
  puts the forced voltage within 25 mV of the true load line. At the compliance row's limit that
  moves a current by at most 0.025 LSB. At ff the largest distance was 10.5 mV, from the drift of
  the full scale between the trim at 27 C and the corner at 70 C.
- An array-only sweep with the load in place converged at more codes with wider steering
  switches (W = 0.55 um instead of the kit's minimum 0.42 um), which first suggested the switch
  model. With the output held, the minimum switch converged at every code, so it stays.

The decks also select KLU (``.options klu``). In reduced circuits that helped where Sparse 1.3
cycled, and it costs nothing here because no deck runs .noise.

Start-up measurement
--------------------

The start-up figure compared the output only with its own final value, so a part whose bias loop
stayed at zero and whose pre-charge held VBN at the edge of conduction would settle at a fraction
of a microampere and still pass. The measurement now requires the final current to lie within 1%
of the same trimmed part's live operating-point current at that supply and temperature, and that
operating point to lie within 10% of 10 uA. The transient starts with every node discharged
(``uic``). The first version also refused every record, because ``wrdata`` drops the point at
t = 0 and the count started before the record's first sample.

Pass device headroom in the cold crossings
------------------------------------------

The first runs at the crossings (``signoff sim crossings/crossings.toml headroom`` at every
crossing, schematic) left the pass device M1 without drain voltage at trim code 31 when cold:
-4.5 mV at sf, 1.62 V, 0 C, 8.0 mV at ss with res low, 0 C, and 37 mV at ss, 0 C. At code 31 the
string puts V(TOP) at 0.588 V, and the reference diode (W = 10 um, L = 20 um, gm/ID near 6) needed
0.99 V of VSG there, so its gate, which is M1's drain, sat only 46 mV above TOP.

Four attempts, each run at all thirteen corners and crossings:

- The mirror pair at W = 20 um, L = 20 um. W/L = 1 lowers the diode's VSG by about 0.1 V, and the
  doubled area keeps the ratio's sigma near 0.65% by the lvt Pelgrom constant. Every cold case then had 93 mV or more, but
  the mirror cascode lost its room when hot: -24 mV at fs, 70 C and 24 mV at ff. The cascode's
  source sits at the triode drop of the bias block's W = 1 um, L = 20 um device below VBCP, and
  that drop grew from 0.32 V (sf, 0 C) to 0.45 V (fs, 70 C) while the diode's VSG fell.
- The same mirror with that triode device at L = 15 um: 27.6 mV at fs, 70 C.
- L = 12 um: 46.6 mV at ff, 1.62 V, 0 C and 47.7 mV at sf, 0 C (the diode itself).
- L = 13 um: every corner and crossing at 52 mV or more (52.1 mV at fs, 70 C, 53.9 mV at ff,
  1.62 V, 0 C). This is what went in. The window is narrow because the triode drop rises with
  temperature. A drop taken from a resistor of the bias loop's own kind would rise only as
  absolute temperature does, and is the next step if the margin is needed.

Trim range and the poly CD of the FET corners
---------------------------------------------

At nominal resistors the full scale before trim still moved +3.3% at ss and -3.3% at ff, so the
trim landed on code 1 at ss with res low and on code 29 at ff with res high, one code from the
end of its range. The kit widens every poly body by twice the FET corner's poly CD shift
(``sw_polycd``, 5.5 nm at ss and ff), and on the 0.326 um effective width of a 0.35 um string that
is 3.4%. The string is now 1 um wide, which cuts the shift to 1.1%. The crossings then trim to
codes 2 to 27 (``headroom`` at every crossing), so at least two codes stay spare at both ends.
The string is about eight times larger in area, and still small beside the array.

Two production trims
--------------------

The decks' trim (``benches/production_trim.inc``) and the tester's (``python/apaphasedac/trim.py``)
were written apart and differed in three ways: the deck measured code 16 twice when the nominal
pick was code 16, and so took one step fewer, it compared errors kept to six digits, and it accepted
any positive reading. A part reading 4.9 uA at code 16 shipped code 31 with a 41% error, where the
tester stops. The deck now follows the tester step for step, with the same plausible span of 5 to
20 uA, and writes its readings to ``trim.txt``. Every trimmed bench's post replays the tester's rule
on those readings (``measure --trimmed``) and fails unless it measures the same codes and picks the
same one. Half a step now rounds up in both, as ``floor(x + 0.5)`` does in the deck.

Loop measurement with a gain that comes back
--------------------------------------------

The loop measurement judged only the first downward 0 dB crossing, so a loop gain that rose above
unity again and crossed a second time with less phase would pass. Every downward crossing is now
judged and the least margin is printed, and a record whose gain ends above unity is refused,
because its last crossing lies outside the sweep.

Start-up benches that did not start from zero
---------------------------------------------

Under ``uic`` ngspice loads every ``.nodeset`` value as the node's starting voltage, and the
harness carried the 22-node starting guess, so ``startup`` began at ss with VBN at 0.53 V, VBC at
0.76 V and 66 nA already in the beta multiplier. The guess now lives in ``benches/harness.inc``
alone, which includes ``benches/harness_from_zero.inc``. The start-up decks include the latter,
and the post refuses a record whose first sample of VBN, VBC, NGATE or VDD - PGATE is above 50 mV.
From 0 V the old circuit took 28.8 us at ss.

VBC overshoot at power-up
-------------------------

From 0 V at ss, VBC rose to 1.32 V against its final 0.77 V and the supply peaked at 30.6 uA. The
pre-charge pulled the bare cascode gate line, about 7 pF of gates, up against its own stack. The
14.6 pF reservoir on VBC (below) takes the pre-charge's current, and VBC then peaked at 0.80 V at ss
(``startup`` with VBC saved, schematic).

That figure did not last. The pre-charge device was then made stronger (W = 0.42 um, L = 2 um) so
that VBC is not left low at sf, 0 C, and it lets go only when the detector on VBN sees VBN near its
working level, about 13 us into the ss run. By then VBC has passed its final value. Read from the
saved nodes of ``make crossings`` (extracted array, current bias), VBC peaks at 1.24 V against
0.94 V at ss, 1.62 V, 0 C and at 1.40 V against 0.94 V at fs, 1.62 V, 0 C, and comes down on its
own 0.25 uA branch with a time constant near 13 us. The output is within 1% of its final value by 33.5 us at the
worst crossing, so no row is missed, but the overshoot stays open. A pre-charge that stops at
VBC's own level, for example a follower from a node near the target, would end it.

Inner node of the units above the supply at power-up
----------------------------------------------------

In ``startup`` from 0 V the node mid of every unit (the source device's drain) rose 3.0 to 3.9 V
above VDD, and 4.9 V in the first runs at ss, with a 100 ns and a 5 ns step limit alike. Scratch
runs at ss with only the source device changed gave 0.70 V with all channel charge to the source
(xpart = 1), 4.88 V with the kit's 40/60 split and 6.28 V with 50/50; the non-quasi-static model
changed nothing. At the peak the cascode carried 0.2 pA and was reverse-biased, because steer sat at
IOUT's 1.0 V. So the model hands the drain its share of the channel charge as VBN rises, and mid,
with about 3 fF and no path out, takes it. A slower VBN would need about 50 us at ss. We gave mid a
load instead: an nfet of W = 2 um, L = 3 um with its gate on mid, about 50 fF once mid is above
threshold. ``startup --schematic`` then gave an excursion of 0.75, 0.35 and 1.5 mV at tt, ss and
ff, and the replica unit has the same load.

Settling hung on the bias lines
-------------------------------

A full-scale edge kicked VBC by 25 mV at ff, 0 C (1.98 V) through the cascodes' gate-drain overlap,
and the units' sources passed the kick on to VBN. VBN then overshot and recovered with a time
constant of about 4.6 us, and IOUT followed it, so settling against the code-255 operating point
took 6.10 us there and 4.79 us at tt. Eight cap_mim_m3_1 of 30 um x 30 um on VBC (14.6 pF, about
twice the cascodes' own gate load) cut the VBC kick to 4.2 mV and the VBN kick to 0.29 mV at ff,
0 C, and settling to 3.64 us there (``settle``, schematic). Sixteen and 24 capacitors gave 3.68 and
3.52 us, so eight are enough. VBC keeps a slow tail of about 1 mV, which the replica takes out
before it reaches IOUT. Doubling the VBC branch current was not tried: it costs 0.23 uA.

Settle measurement against the record's end
-------------------------------------------

The settle figure took its final value from the record's last sample, which hid the slow tail: on
one tt record it gave 1.67 us where the output took 4.79 us against the code-255 operating point.
The bench now solves that operating point first, and the measurement fails when the last fifth of
the record leaves the 0.5 LSB band around it or its slope would take it out within another fifth.

Bit drivers: break before make on both edges
--------------------------------------------

We first tried a high crossing, so that the switch turning on rises before its partner falls, by
slowing both final pull-downs. At ff the 0 to 255 glitch grew from 63.4 to 73.3 LSB, and on a 255
to 0 edge IOUT jumped from 0.51 V to 1.13 V in 1.9 ns. IOUTB is returned to VDD, so two conducting
switches of a unit short it into IOUT. The old driver already did this on every 1 to 0 data edge
(SWB, one stage, rose before SW, two stages, fell): a 150 LSB jump in 0.5 ns and 3.5 mA from VDD
at ff. Each switch gate is now a NOR of the data and the other gate, so a gate rises only after the
other has fallen. Both gates are low for 0.1 to 0.5 ns, and the floating steer node does not move
in that time.

Wrong-way glitch on the 0 to 255 edge
-------------------------------------

With the NOR drivers the output still jumped the wrong way by 24 LSB at tt, 19 LSB at ss and
63 LSB at ff (1048 pV.s, ``settle``, schematic). At ss steer sits below IOUT, yet IOUT rose 37 mV
before XM3 conducted, so most of it is SW's edge coupled through XM3's gate-drain overlap, and the
steer node emptying into IOUT adds the rest at ff. A half-switch on IOUT driven by SWB (XM5, drain
and source on IOUT) cancels the coupling: 0.39, 0.42 and 13.0 LSB at tt, ss and ff (scratch copy of
the cells, ``settle --schematic``). The 13 LSB left at ff is the steer node, which only a switch-gate
level below VDD would bound, and that needs a biased rail with standing current.

Array wiring: switch lines over the unit gates
----------------------------------------------

The first drawn array ran all 21 tracks in every row, with SW7 to SW3 over the source devices'
gates. DRC and LVS were clean and the array's own DNL was 0.32 LSB, but the SW lines coupled 640 fF
into VBN against 80 fF for the SWB lines. On every code step the SW lines rise over the gates while
the SWB lines fall away from them, so the difference lands on VBN: in the whole circuit at ss the
output undershot by 24 mV and recovered with VBN's 4.5 us. The bias tracks now lie over the sources,
every signal track above the devices with SWk beside SWBk, and each row's tracks stop at the last
unit that uses them.

Array wiring: IOUT to VBN through fringe capacitance
----------------------------------------------------

With the signal tracks off the gates, IOUT still coupled 91 to 141 fF into VBN. Magic's fringe
capacitance reaches 8 um sideways, and only a neighbour on the same layer shields it, so the lowest
signal track reached the gates. A VSS shield on metal 2 under the signal tracks, with IOUT 0.8 um
from it, brought IOUT to VBN down to 3.6 fF.

Settling with the extracted array
---------------------------------

With the array extracted, ``settle`` took 4.23 us at tt, 4.02 us at ss and 3.71 us at ff, against
2.96 us, 2.56 us and 2.13 us on the schematic array, and 5.09 us at the crossing ff, 1.98 V, 0 C
(``signoff sim crossings/crossings.toml settle``). With VBN, VBC, G and TOP saved at tt, the error
follows VBN: the full-scale edge pulls VBN down by 0.28 mV within 0.5 us, and VBN recovers with a
time constant near 3 us, which is its 110 pF of unit gates against the replica's gm. G and TOP do
not move. VBC drops by 3.8 mV as the output falls, through the cascodes' gate-drain overlap, and
recovers more slowly still. Doubling the VBC reservoir to 29 pF gave 4.24 us at tt and 5.51 us at
the crossing, so the size of the reservoir is not the lever.

Runs of the crossing with VBN, VBC, the bias nodes and one unit's mid and steer saved showed where
the charge comes from. Held by an ideal source, VBC no longer moved, yet VBN still dipped by 0.2 mV
and settling still took 4.56 us: the output's step moves every unit's mid by about 2.7 mV (the
cascode's finite gain), and at mid = 0.15 V the source device is barely saturated, so its
gate-drain charge follows mid into VBN. With the same ideal VBC 0.1 V higher (mid at 0.24 V) the
dip halved and settling took 1.68 us. In the circuit, mid sits at the drop across the triode device
below VBC's diode stack; two and three W = 1 um, L = 20 um devices in series (L = 20 um is the
kit's longest bin) put mid at 0.22 and 0.27 V at the crossing and gave 3.43 and 2.55 us. The bias
now has three. At the trimmed operating point mid sits at 0.27 V at ss and 0.38 V at ff, leaving the
cascode 0.12 V at the lowest output of 0.5 V at ff; ``compliance`` fell from 0.092 to 0.073 LSB at
the locked corners, and ``settle`` gives 1.60 us at tt, 1.41 us at ss, 1.87 us at ff and 2.51 us at
the crossing (``signoff sim`` runs, extracted array).

Unit mismatch on 30 samples
---------------------------

The project row ``unit_sigma`` took sigma over mean from 30 samples of one unit. With the array
extracted it gave 1.16% at tt and 1.25% at ss (the whole sign-off run), while the same row on the
schematic array with the new unit gave 0.66% and 0.71%. Every device was the same W = 4 um,
L = 20 um in both netlists, but the extracted netlist numbers its devices differently, so each
sample's mismatch draws land on other devices. For a true sigma of 0.9%, which the kit's
expression gives, 30 samples spread the estimate from 0.67% to 1.13% (chi-square, 95%), so the row
decided on the draw. It now takes 100 samples, which spread it from 0.77% to 1.03%.

Trim sweep at the solver's default tolerance
--------------------------------------------

After the bias change the whole run gave a largest trim step of 1.2616% at tt, from code 0 to
code 1, where every other step lay within 1.249% to 1.252%. Only code 0 had moved, by -0.012%
against the run before. The sweep solves each code from the operating point of code 16, and at
ngspice's default reltol of 1e-3 the farthest code stopped short. With reltol 1e-5 in the deck the
step is 1.2520% (``signoff sim ... trim_sweep --corner tt,ff``). At ff the smallest step, 1.2065%
from code 30 to 31, did not move: the untrimmed ff part reaches 13.6 uA at code 31, which pulls
IOUT to 0.32 V, below the 0.5 V of the compliance range, and the cascodes, whose sources now sit
at 0.38 V there, leave saturation. The shipped ff part runs at code 4.

Inner nodes of VBC's triode stack at power-up
---------------------------------------------

The three triode devices in series below VBC's diode stack (see "Settling with the extracted
array") added two inner nodes, and the start-up excursion row judges only the array's nodes.
Every node of the whole run's ``startup`` record at ss (``.ci/run`` at commit 1316312) showed them
above the supply: XB1 at 4.2 V and XB2 at 3.4 V near 11 us, while VBC rose, the same pumping of
channel charge into a small node that had lifted the units' mid (C1). A W = 2 um, L = 3 um gate on
each, as on mid, holds them: in ``signoff sim signoff/apaphasedac.toml startup --corner tt,ss,ff``
no node of the part rises above the supply, and the three start-up figures did not move
(23.8, 27.9 and 24.9 us).

The same records show OUTHIGH, the source of the reference mirror's output cascode, at -0.47 V
for a moment at ff, 7.2 us into the ramp with VDD at 1.43 V. It was there before this change (the
same figure in the run at commit ad3e22c) and its cause has not been looked into; it stays open.

Wrong-way glitch on the 255 to 0 edge
-------------------------------------

The settle bench and its glitch rows judge the 0 to 255 edge only. A run of ``function`` at ff
with IOUT, the bias lines and one unit's nodes saved (``signoff sim ... function --corner ff``,
extracted array, the circuits of commit 1316312) shows the opposite edge, 255 to 0 at 2 us: before IOUT
rises towards 1.0 V it falls from 0.511 V to 0.431 V, 41 LSB the wrong way, about 4.5 ns wide at
half height, 367 pV.s. The output current of the ``function`` record of the run at commit ad3e22c,
before the bias changes, shows the same spike (9.77 to 11.8 uA), so it comes with the drivers and
the half-switch, not the bias. The likely cause is the order of the edges: on a 1 to 0 bit the NOR
pair lowers SW before SWB rises, so SW's falling edge couples through XM3's overlap into IOUT
before the half-switch XM5, driven by SWB, can cancel it; this has not been checked by a run.
The major-carry edges show glitches of the same kind (128 to 127: up to 1.1 uA). No row judges
these edges; the glitch stays open.

Model bench: the output conductance read with its sign swapped
---------------------------------------------------------------

The first model bench at tt (``signoff sim signoff/apaphasedac.toml model --corner tt``, three
samples) stopped on its own check, "the output conductance at full scale is negative: -6.2e-09 S".
The bench took the difference of the two code-255 readings the wrong way round: a sink draws more
current with its output at 0.6 V than at 0.5 V. The reading at the higher voltage now comes
first, and a test feeds readings in both orders. The same run showed the readings printed with
six digits (``echo``), which left the conductance with one digit; they are now printed with ten
(``print`` under ``numdgt=10``).

Model deck: the last code dropped and the compiled model not loaded
--------------------------------------------------------------------

A first model deck, run by hand, swept 1.0 V down to exactly 0.5 V and ngspice gave 255 points,
not 256, because the last step lands a rounding error beyond the stop. The sweep now stops half a
step past code 255, as the linearity bench does. ngspice 45 on this machine does not know
``pre_osdi``; the compiled model is loaded with ``osdi`` in the run folder's ``.spiceinit``.

CI: both configurations side by side ran out of memory
------------------------------------------------------

To pack the cores better, ``make signoff`` was changed to run ``signoff/apaphasedac.toml`` and
``signoff/dac_array.toml`` at the same time, each with ``-j 8``. In the whole CI run on a clean
clone of commit 38220ce, 16 ngspice runs on the extracted array at once used up the machine's
23 GB, the kernel killed 16 of them (exit -9), and every row of both configurations that lost a
run came out unmeasured. The configurations run one after the other again.

CI over its 30-minute aim
-------------------------

The whole CI run on a clean clone of commit c9665a0 took 2551 s (42.5 minutes) for ``make check``
on 8 cores, against an aim of 30 minutes. The run before the model, at be709a1, took 37.0 minutes,
and the one before that, at 1316312, 27.9 minutes with the same benches. The model bench adds ten
runs of 183 to 232 s each (its transistor half is a production trim, eleven operating points and
the 256-code sweep on the extracted array) and its fault one more. Running the two configurations
side by side ran out of memory (see above). Not mended. The model bench's sweep repeats the
linearity bench's work, and shortening it, or the linearity rows' own sweeps, is the place to
start.

Off side: a fixed gate, then a two-stage servo
----------------------------------------------

With the units' IOUTB switches joined at IOUTBI behind the dump cascode MD, the first servo was a
five-transistor OTA (lvt PMOS pair W = 10 um, L = 4 um, on a 0.11 uA tail from the bias block)
driving MD's gate VBD into 0.45 pF, with MD an nfet_03v3_nvt of W = 1 um, L = 0.5 um and one keeper
unit. At the operating points (schematic, a static deck over codes 0 to 255) the off side tracked
IOUT within 5 mV at tt but lay 38 to 41 mV high at ff and at sf at code 255, where VBD needs about
0 V with one keeper's 39 nA in MD, and 14 mV off at fs, code 0, where the OTA's output could not
rise far enough. In the edge deck at tt (schematic) VBD slewed at 0.24 V/us, took about 3.5 us
over 0 to 255, the off side fell to 0.1 to 0.3 V after 255 to 0, and the big pair's gate
capacitance carried VBD's slew into IOUT: 0 to 255 read 4661 pV.s, 255 to 0 2745 pV.s, 127 to 128
164 pV.s and 128 to 127 258 pV.s, with error peaks of 40 to 43 LSB. A Miller two-stage servo that
followed was far slower still (its second stage's current over the Miller capacitor), and VBD
went the wrong way on 255 to 0 before it turned.

The servo is now a symmetrical OTA (lvt pair W = 2 um, L = 1 um on 57 nA, output mirrors of three
unit devices each side) with four keeper units in all, and MIM feed-forward from SWB7..SWB4 into
VBD. At the operating points (schematic) the off side lies within -4.3 to +6.6 mV of IOUT over
codes 0 to 255 at tt, ss and ff. Output mirrors of one W = 3 um device each side instead of three
unit devices gave a 60 mV systematic offset: the narrow-width effect of the W = 1 um diodes.

Off side: the keepers' current against the drawn track
------------------------------------------------------

On the extracted array the off side settled far too slowly (``signoff sim`` of ``edges`` at tt,
ss and ff, with IOUTBI saved). The drawn IOUTBI track carries 1.84 pF, and MD can only pull the
off side up: after 0 to 255 it came down on the keepers' 157 nA alone, VBD ran to 0 V, and the
off side still lay 43 to 85 mV above IOUT 4 us after the edge; after 255 to 0 at ss the servo's
85 nA into VBD's 0.6 pF left the off side 207 mV short of IOUT after 4 us. Larger feed-forward
capacitors (bits 7 to 4 together moving VBD 0.8 V, the output's step and MD's VGS change) and a
pfet_01v8 from IOUTBI to VSS with its gate on VBD changed little: the pfet_01v8 conducts only
0.12 uA with its gate 0.8 V below its source at ff. An lvt pfet of W = 1 um, L = 2 um conducts
1 to 2.4 uA there (27 C), and with it the off side settled within 10 mV in 2.66 us at ff, but at
ss it still lay 100 mV off after 4 us and at tt 12.8 mV. Halving VBD's capacitance (0.2 pF of
MIM and 0.21 pF of feed-forward instead of 0.39 and 0.32 pF) doubled the servo's slew: the off
side's settled error fell to 5.0 mV at tt and 3.8 mV at ff (5.1 and 4.2 mV with the final
drivers), but it still settles in 3.6 to 3.9 us at tt and ff, and at ss, cold, the pull-down is weak, the servo runs VBD to 0 V and back, and the
off side lies 96 mV below IOUT when the 4 us code ends. These are the design as it stands; the
rows ``offside_settle`` and, at ss, ``offside_error`` stand in ``signoff/pending`` with their
figures. A servo that can sink as well as source at the off side (a class-AB output, or a keeper
current that the OTA raises while the off side is high) is the next thing to try.

Drivers: crossing and strength
------------------------------

With the off side held, the drivers' crossing was chosen by the edge deck (``signoff sim`` of
``edges`` at tt on the schematic, the symmetrical servo with its feed-forward; area and peak of the
error against the ideal step on 0 to 255, 255 to 0, 127 to 128 and 128 to 127):

- cross-coupled NORs, break before make: 3593, 702, 154 and 358 pV.s; 40.7, 49.6, 29.7 and 24.4 LSB;
- SW through a pass gate and an inverter, SWB through two inverters, crossing at mid-rail:
  3639, 684, 572 and 626 pV.s; 54.8, 32.4, 13.0 and 22.3 LSB. At mid-rail both gates sit near
  0.9 V with the steering node near 0.75 V, so both switches are off at the crossing: it still
  breaks before it makes;
- cross-coupled NANDs, make before break: 3624, 647, 286 and 132 pV.s; 52.3, 19.3, 15.6 and
  8.5 LSB;
- the NANDs without the servo's feed-forward: 3671, 682, 483 and 42 pV.s; 52.9, 21.8, 17.8 and
  8.1 LSB. The 0 to 255 figures do not come from the feed-forward;
- the feed-forward delayed by slow inverters until the switches' overlap is over: the run did not
  finish within signoff's 30-minute limit, and the variant was dropped.

The NANDs went in first: on the schematic they gave the smallest error peaks on the edges other
than 0 to 255, and they never leave a steering node floating. The first whole sign-off run with
them (stopped before its end) showed what no edge row had judged: the settle bench's wrong-way
glitch on 0 to 255 rose from about 0.1 LSB to 10.2 to 10.4 LSB and 13 to 33 pV.s at tt, ss and ff
(array extracted), against the settle rows' 1 LSB and 1 pV.s. With make before break SW rises
before SWB falls, and its edge reaches IOUT before the half-switch can take it back. The rows
chose break before make: the cross-coupled NORs are back, with the device that only holds a line
low now the size of the one that pulls it, and with them the settle bench reads 0.121 to 0.128 LSB
and 0.112 to 0.136 pV.s (``signoff sim ... settle`` at tt, ss and ff, array extracted).

On 0 to 255 the output falls about 40 mV within the first nanoseconds whatever the crossing: the
SWB edges of all 255 units couple into the off side and the steering nodes, and that charge
reaches IOUT. The step then shifts the aligned ideal, which starts some 20 ns before the edge, and
the error peak at the edge is tens of LSB at every corner. In the drawn array the SW lines carry
0.15 pF (bit 0) to 1.74 pF (bit 7), mostly to their shields, so each bit's pair is scaled with
its line (x4 for bits 7 and 6 down to x1 for bits 3 to 0), which keeps the bits' edges together.

Array tracks: shields between every two lines
---------------------------------------------

The first shielded array put a VSS track between SW and SWB of each bit and between IOUT and
IOUTBI, but the pairs still met each other: in the extracted array IOUTBI took 749 fF from SW7,
SW6 694 fF from SWB7, SW5 587 fF from SWB6 and SW4 391 fF from SWB5, so every bit-7 edge kicked
the off side. A VSS shield now lies between every two signal tracks (36 slots, cells 25.75 um
high instead of 21.75 um), and the largest coupling between two signal nets is 24 fF (IOUT to
SWB7); ``tests/test_layout.py`` refuses two signal tracks side by side.

Dump servo: its tail above the supply at power-up
-------------------------------------------------

In the first start-up run with the dump servo (``signoff sim ... startup --corner tt`` on the
schematic, every node of ``dac_dump`` judged as well), the servo's tail node rose to 0.29 V while
the supply was at 19 mV: before the supply is up, the load pulls IOUT towards 1 V, and the pair's
gate and body capacitance carry it into the tail, which nothing holds. The excursion row read
273 mV against its 300 mV. A 0.2 pF MIM from the tail to VSS holds it: 18 mV at tt and 17 mV at
ff.

DC sweeps with the dump servo: gmin stepping at every code
----------------------------------------------------------

The first whole sign-off run with the dump servo was stopped after 35 minutes: each linearity
run had taken 28 CPU-minutes and was not done, where it took about 154 s before. Its log showed
dynamic gmin stepping at every code of the sweep. The servo's nodes had no starting guess, so the
sweep's first point needed gmin stepping, and then every later point did too, as the note
"Convergence of the whole circuit's DC sweep" found for the bias. The harness's guess now holds
the off side and the servo's nodes (VBD, the tail and its midpoint, both diodes, the PMOS
diode and the keeper's mid), and ``benches/guess_here.inc`` copies them from the deck's own
operating point. A 41-code sweep at tt on the schematic then ran without gmin stepping, 122 s
with its production trim, where the same sweep without the guess needed gmin stepping at every
code. Not mended: even without gmin stepping each linearity run of the extracted array took
about 8 to 10 CPU-minutes in the next whole run, against about 154 s before; the servo's loop
costs Newton iterations at every code. The CI time is given in the README.

Driver strength: a parameter named m
------------------------------------

The bits' driver strength was first a subcircuit parameter named ``m``, passed as ``m=4`` on the
instance and used as ``m={m}`` on the devices. ngspice warned "m=xx on .subckt line will override
multiplier m hierarchy": ``m`` on an instance is ngspice's own multiplier of the whole
subcircuit, so in the edge runs of the extracted array named in "Off side: the keepers' current
against the drawn track" the drivers' size was not the one intended, and it was not worked out
what ngspice made of it. The parameter is now ``drive``; the whole sign-off run's figures come
from the intended sizes.

CI time: the linearity rows from code 0 and each bit
----------------------------------------------------

``make check`` took 2486 s on 8 cores at commit 0a9b9ae, about 16,000 CPU-seconds, so a 2-core
machine would have needed some 135 minutes against CI's 120. The linearity bench was 6137 CPU-s of
that (30 runs of about 205 s, each a 256-code DC sweep of the extracted array) and the array's own
DNL bench 2189 (30 runs).

Both benches now read the code-0 current and each bit's current alone, nine operating points a
run, each with the output forced to its own code's place on the load line, and the post adds them
into all 256 codes. The model bench keeps its 256-code sweep of the transistors at tt, ss and ff
(three samples each) and compares the sum of the same part's nine points with it. The project row
``superposition`` holds the largest code-by-code difference of INL or DNL to 0.05 LSB. In
``signoff sim signoff/apaphasedac.toml linearity model --corner tt,ss,ff --samples 2`` on the
extracted array the difference was 0.0188 to 0.0192 LSB at tt, 0.0158 to 0.0159 at ss and 0.0228
to 0.0259 at ff, nearly all of it in the INL (the DNL differs by 0.003 to 0.008 LSB). It is the
same in every sample of a corner, so it is not mismatch. Read code by code (sample 1 at each
corner), the sum's INL lies below the sweep's along a bow that is largest near mid-scale, with
steps of 0.002 to 0.008 LSB at codes 64, 128 and 192, where the larger bits join. Each bit is read
at its own place on the load line and not at the place of the code that it joins, so the bow is
what the output conductance leaves; the steps are the larger bits not adding exactly, as the
model's own comparison found at code 128. The same two samples at tt gave a DNL of 0.0699 and 0.0836
LSB from the sum against 0.0705 and 0.0856 from the sweep, and an INL of 0.0581 and 0.0987 against
0.0675 and 0.1098.

The array's own bench has no such row. Its superposition error was measured once outside CI, with
the 256-code sweep deck of commit 0a9b9ae run beside the new one on the same draws (three samples
at each of tt, ss and ff): 0.016 to 0.019 LSB in INL and 0.003 to 0.008 LSB in DNL, and a largest
DNL of 0.1793 against 0.1798 LSB (ss sample 3). A linearity run now takes about 56 s with its
production trim instead of about 205 s, and an array run about 12 s instead of about 96 s
(``make runtimes`` on those folders, 8 runs at a time).

The planted fault that swaps D6 and D5 reran the model bench, 256-code sweep included, at every
corner. The row that it fails, ``model_dnl``, needs only the model's own DNL, so it now reads a
short command bench, ``model_bits``, that takes the same points without the sweep (about 55 s
against about 240 s).

The whole CI on a clean clone of commit f57ea04 then took 1679 s for ``make check`` on 8 cores,
10,811 s summed over the macro's runs. The trim sweep's three runs came last in signoff's order
and set the end (about 310 s each), and the function bench's two transients took 264 s a run.
Two more changes followed, each run in ``signoff sim`` at tt, ss and ff before and after:

- The trim sweep moves the five trim pins by ``alter`` on their sources' dc values instead of
  ``alterparam`` and a reset, which reloads the circuit for every code. Its runs took 261, 273
  and 50 s at tt, ss and ff (at ff every code now converges from the last one's solution), and
  every printed step and range figure came out the same to the last digit.
- The function bench's largest time step went from 5 to 20 ns. Its figures are window means of
  settled codes: ``err_lsb`` moved from 0.21175 to 0.21169 LSB at tt, 0.051733 to 0.051731 at ss
  and 0.11034 to 0.11073 at ff, and the ff records of both runs lie on each other. A run takes
  about 140 to 175 s instead of 264 s.

With both, ``make check`` took 1391 s on 8 cores (clean clone of commit d5290c4) and 5063 s held to
2 cores with ``taskset -c 0,1`` (commit f6a15d7, the same benches). Every locked row was met, and
the linearity figures lay within the superposition row of the sweeps' (README, "Results" and
"Run time").

Operating points that fall back on gmin stepping
------------------------------------------------

Most operating points of the production trim, and every one of the trim sweep's 32, fall back on
dynamic gmin stepping (the run logs of ``signoff sim ... --corner tt``), several seconds each. The
compliance sweep does the same at nearly every point from somewhere between 0.56 and 0.7 V up, so
a compliance run takes about 300 s for 51 points. Tried, on copies of the run decks at tt, with the figures unchanged each time:

- Newton's iteration limit for operating points raised from 100 to 200: compliance from 332 to
  263 s and settle from 140 to 123 s at tt, but at ss a linearity run went from 50 s to 59 s
  (500: 77 s; 1000: 99 s), because there the trim's operating points never converged without gmin
  stepping, and each failure first spent the whole limit. Not kept.
- The trim sweep's reltol at 1e-4 or 1e-3 instead of 1e-5, an rshunt of 1e12 or 1e14 ohm on every
  node, and the trim code set by ``alter`` on the pins' sources without a reset: every code still
  fell back on gmin stepping.
- The trim sweep as one DC sweep of a source that holds the trim code, with B-sources for the five
  pins: gmin stepping at half of the codes, 424 s against about 300 s. Not kept.
- The compliance sweep with the limits for operating points and DC sweeps both at 400: 324 s
  against 229 s, gmin stepping at 12 codes still.

Not mended. The cause, which nodes Newton cycles on, was not found.

Steering node: coupled to SWB, not to SW
----------------------------------------

In the extracted array at commit 0a9b9ae every unit's steering node coupled 127 aF to its own SWB
line and 6 aF to its SW line. The poly bar that joins XM5's gate to XM4's ran over the top of the
switch strip, and the steering node's li climbed over it and ran along it to XM2's drain, under
the SWB stub's met1. A unit that turns on sees SWB fall and SW rise, so its steering node was
kicked down by about 0.22 fC, which IOUT made up once SW conducted: 2.7 LSB low 20 ns after both
carry edges at tt.

The steering node now leaves the strip downwards, midway between the two gates, and runs under the
strip to XM2's drain. SW's gate comes down past it to a poly bar that runs left, below XM5's gate
end, to its pad under the SW stub. The SWB bar stays over the strip and has its own pad there, away
from the steering node. Each step was read from ``signoff extract signoff/dac_array.toml`` (the
largest difference over all 255 units, SW minus SWB):

- steering li down, SW's pad under its gate with li out to the left, SWB's pad over XM4: 24 aF
  against 18 aF. IOUT then coupled 23.7 fF to SW7 and 14.9 fF to SWB7, where it had coupled alike
  before, because the SWB stub no longer stood next to IOUT's;
- SWB's pad moved back beside IOUT's stub (x = 13.375 um) and SW's gate reached by a poly bar to
  its pad under the stub: IOUT 17.2 fF to SW7 against 18.0 to SWB7, but the steering node 14 aF
  against 25 aF, because the SWB pad then sits over the steering node's li;
- SWB's pad at x = 13.55, 13.7 and 13.875 um: 10, 6.5 and 3.6 aF apart, and IOUT 0.7 to 2.3 fF
  more to SW7 than to SWB7;
- with SWB at 13.875 um, the steering li lowered to 6.0 um and SW's bar to 6.4 um: 0.8 aF. SW's stub
  at 11.2 um left 255 units coupling 3.6 fF more to SW than to SWB (IOUT summed over the bits), and
  at 10.4 um 2.2 fF less.

The array as drawn puts SW's stub at 10.75 um: the steering node couples 15.5 aF to SW and 15.4 aF
to SWB, at most 0.14 aF apart over all units, and IOUT takes 0.375 fF less from the SW lines
than from the SWB lines over all bits (0.63 fF before). The major carry's share of that is 0.086
fF. IOUT's own wiring capacitance fell from 1785 to 1763 fF. The project row ``steer_coupling``
reads the figure from the extracted netlist that the benches simulate.

Edge rows that measured their own reference
-------------------------------------------

The first edge rows judged all four edges against a single-pole step with the output's time
constant at the new code, aligned on the output's 50% crossing for steps over 8 LSB. On a 0.5 V
step that ideal is not the output's large-signal response: the output's own capacitance runs
from 2.13 pF at code 0 to 3.12 pF at code 255 at tt (the steering nodes of the units that are on
join it through their switches), so the full-scale areas of 3.8 to 11 nV.s were mostly the
reference's error. The glitch rows now judge the major carry, 127 to 128 and back, against the
step between the two codes' own operating-point levels from the edge, and the full-scale edges by
their excursion against the step (``glitch_wrong_way``). The edge deck starts from the operating
point at code 127 and runs 127, 128, 127, 0, 255, 0, so the carry edges start settled: in the
review runs the output's mean over the 100 ns before each carry edge lies within 0.002 LSB of the
code's operating point. The aligned full-scale areas are still printed (3901 pV.s at tt on
0 to 255).

With the steering node drawn symmetric, the carry edges at tt read 262 and 280 pV.s. Split in time
(review run at tt with the inner nodes saved): 88 and 91 pV.s in the first 10 ns, where a 20 LSB
dip comes from the switches' charge (each unit's falling line first, one NOR delay before the
rising line), 49 and 77 pV.s from 10 to 100 ns, and 124 and 112 pV.s after that, while the off
side lies 20 to 30 mV from IOUT for about 300 ns. At ss the carry reads 195 pV.s and at ff 356.
The steering node of a bit-7 unit that turns on still dips 82 mV in the first 3 ns at tt: with
both switches off during the break, its own switch's channel charge has nowhere else to go.

Servo loop: too little margin at code 255
-----------------------------------------

The first run of the servo's loop bench (``signoff sim signoff/apaphasedac.toml servo_loop`` at
tt, ss and ff) gave 26.2, 33.0 and 36.5 degrees at code 255, and 49.9 to 63.3 degrees at codes 0
and 127, against the row's 55. The dominant pole is VBD's (0.2 pF and the feed-forward
capacitors), and at code 255 only the keepers' 157 nA runs through MD, whose follower pole on the
drawn IOUTBI track lies near 0.4 MHz, at the loop's crossover of 0.31 to 0.48 MHz. A standing
sink of at least 0.25 uA at IOUTBI would raise MD's current at code 255 and move that pole up.
The standing sink went in (below), and the row is met.

Switch charge at the code edge
------------------------------

Each unit's switch (nfet, W = 0.42 um, L = 0.15 um) moves charge through IOUT on every edge of
SW. Measured on one device in ngspice with its source and drain held, the gate-drain overlap and
fringe is 0.104 fF and follows the whole swing, and the channel holds 0.125 fC at tt with the output
at 0.75 V and a 1.8 V gate, about 0.2 fC at ff and none at ss with the output near 1.0 V. So the
overlap dominates, not the channel. The half-switch XM5 on SWB came one NOR delay after the edge
that it cancelled, and IOUT dipped 20.7 and 20.4 LSB on the two carry edges and 20.4 LSB the wrong
way on 255 to 0 (a short copy of the edge deck at tt, carry and full-scale edges only). The
attempts, in that deck unless named:

- Dummy switches on IOUT on a line of their own per bit, SWD = NAND(D, SW), which rises as SW
  falls and falls once SW has risen. With the gate's strength scaled 4, 2 and 1 over the bits the
  carry read 6.1 LSB at tt. A weaker, slower NAND (L = 0.3 um) gave 3.7 and 4.5 LSB at tt but 7.4
  and 8.0 at ff, where the dummies let go before the switches took their charge. With L = 0.6 um:
  2.9 LSB at tt, 3.7 at ff and 3.7 at ss. Timing SWD from the driver's complement instead put it
  too late, 14.7 LSB on 255 to 0.
- All dummies lumped at the array's IOUT pin (``dac_cancel``), each SWD line padded to 128 gates so
  that every bit has bit 7's edge, NAND with L = 0.6 um. The whole edge bench read 3.75, 4.56 and
  3.31 LSB of carry peak at tt, ss and ff and 0.32 to 0.97 LSB the wrong way, but the settle bench's
  glitch_peak read 1.14 LSB at ss against its 1 LSB: the switch's IOUT-side overlap follows SW's
  whole edge, which at ss takes about 5 ns, while SWD falls late.
- Capacitors from IOUT to a gate of SW and SWD (NAND(SW, SWD)) brought 0 to 255 at ss to 0.3 LSB
  but the carry at ff to 5.9 LSB. Capacitors on INV(D) and INV(SWD): INV(D) fell 1 ns ahead of SW at
  ff, 6.5 LSB. On INV(SW): 5.1 to 6.6 LSB on the carry and up to 7 LSB on 255 to 0.
- About one dummy in ten on SWB (bits 7 to 3), the rest on SWD. One in four gave 7.0 LSB at ff,
  where the channel is largest, and one in eight 3.2 and 2.7 LSB at ss and 4.6 and 4.2 at ff.

The last went in. With it the whole edge bench (``signoff sim signoff/apaphasedac.toml edges``,
array extracted, commit 2d625fc) reads a carry peak of 2.81, 3.56 and 4.04 LSB at tt, ss and ff
and 0.016, 0.10 and 0 LSB the wrong way, and the settle bench's glitch_peak 0.17 to 0.26 LSB.

VBN kicked by SW's bar
----------------------

Moving SW's stub from 10.75 to 8.4 um, which balanced IOUT's couplings to SW and SWB, lengthened
SW's poly bar, which runs 1.2 um above the unit source's gate. The 255 units then coupled 17.9 fF
more into VBN from the SW lines than from the SWB lines (8.6 fF before). A full-scale step lifted
VBN by 0.32 mV at ff, and because VBN recovers with a time constant of a few microseconds the
output lay 0.6 LSB low 2 us after 0 to 255: settling rose from 1.42 to 3.70 us at ff and from
about 1.2 to 3.07 us at ss (``settle``, review copies with VBN and VBC saved). Raising the bar by
0.35 um gave 13.8 fF. A VSS poly strip between the bar and the source's gate, tied down to the
tap strip in li, gave 3.3 fF with the raised bar and 5.0 fF with the bar back at 6.4 um and
reaching 0.15 um past SW's gate (below). Settling is 1.57 us at ff and 1.24 us at ss again.

Carry impulse: where the charge comes from
------------------------------------------

With the switch charge cancelled, the carry's error peak is met but its area is not: 200 pV.s at
tt, 267 at ss and 235 at ff on the worse carry edge (the edge runs of the first bullet list's
design). The area is a net charge that decays through the output's own time constant, about
50 kOhm x 3.4 pF, and both carry edges leave IOUT low, so the output loses about 4 fC on each.
Split in time at tt, 15 to 21 pV.s falls in the first 10 ns and the rest from 10 ns to 1 us. Three
review runs on copies of the tt edge deck, each to 10.5 us. The first two have the array of commit
b1d681e, whose edges read 174 and 200 pV.s, the third the raised bar below (202 and 235 pV.s):

- data edges of 0.2 ns instead of 2 ns: 173 and 205 pV.s, no change;
- the servo's feed-forward capacitors taken out: 153 and 176 pV.s;
- 20 pF from IOUTBI to VSS, as a probe only: 149 and 135 pV.s.

A unit that turns on leaves the off side when its SWB crosses about 1.35 V, early in SWB's fall,
and its steering node keeps the off side's level from then. By that moment the falling lines
(SWB of the bits that turn on, SW of those that turn off, 28 fF of wiring to IOUTBI either way,
and the switches' own overlap) and the feed-forward have pulled IOUTBI some 20 mV down, and 128
steering nodes carry that offset into IOUT when their SW rises. The current that a unit takes
from its steering node while both switches are off counts from its falling line for both groups,
so it cancels between the bits that turn on and those that turn off as long as the falling lines
move together, and sharper data edges did not change the area. What remains was not split
further.

Moving the SW bar to cure VBN first lowered the steering node's coupling to SW, from 1.9 aF above
SWB's to 1.3 aF below, and the carry areas rose by 30 to 35 pV.s at every corner (235, 301 and
269 pV.s). With the bar reaching 0.15 um past SW's gate the node now couples 3.2 aF more to SW
(the row ``steer_coupling`` allows 5), so a unit that turns on is lifted a little as SW rises:
188, 255 and 224 pV.s at tt, ss and ff (commit 2d625fc). Moving IOUTBI's stub away from SWB's
would short it to the cascode's drain, so a VSS stub now stands between the two, down over
IOUTBI's li. It takes the falling lines' coupling to IOUTBI on a carry edge from 27.8 to 20.1 fF,
and the carry reads 179, 256 and 202 pV.s at tt, ss and ff. At ss the output still lies 0.6 LSB
low 20 ns after either carry edge.

Off side: a standing sink, self-cascode mirrors and slew boosts
---------------------------------------------------------------

The keepers became a standing sink of five and a half unit sinks (0.23 to 0.26 uA, with the
array's keeper unit at least 0.25 uA at every code), which lifts MD's follower pole at code 255
to about 600 kHz on the drawn track. The symmetrical servo's mirrors became self-cascodes
(W = 1 um, L = 4 um under W = 4 um, L = 1 um), which raised its gain from 40 to 59 dB, so the off
side moved under 1 mV between codes 0 and 255 where it moved 6 mV. Slew boosts copied the pair's
current against references of a quarter and a half of the tail: with the off side well above
IOUT a pull-down sank current straight from IOUTBI and from VBD, and with it well below a pull-up
sourced into VBD. The pull-down follower became an lvt pfet of W = 10 um, L = 1 um, and the pair
W = 5 um, L = 5 um with its bodies on VDD. The loop's phase margin rose to 63.3, 68.0 and 66.3
degrees at tt, ss and ff, the worst at code 255 (``signoff sim`` of ``servo_loop``). The off side
still settled in 3.87 us at tt and 3.86 us at ff and never within 4 us at ss, and the carry
impulse read 169, 227 and 216 pV.s (the edge runs of the next entry). The sink and the follower
stayed; the servo was replaced (below).

Feed-forward in binary steps
----------------------------

With feed-forward capacitors on bits 7 to 4 only, a major carry moved VBD as if 15 LSB had turned
on: bit 7's capacitor against bits 6 to 4, with nothing for bits 3 to 0. At tt VBD fell 46 mV at
127 to 128, the off side followed it through MD, and it lay 37 mV below IOUT 200 ns after either
carry edge, decaying with the servo's 1.5 us time constant (``signoff sim`` of ``edges``). The
capacitors now run over bits 7 to 1 and halve in capacitance from bit to bit (the kit's model
has a perimeter term, so each side falls by less than 1/sqrt(2)). Bit 1 is the 1 um MIM minimum
and bit 0 has none, so a carry into bit 2 or above moves VBD within about 0.6 fF of its share.
With bits 7 to 2 (117.4 fF down to 3.66 fF) the carry's off-side error fell from 37 to 12 mV at
tt, and the carry impulse read 169, 227 and 216 pV.s at tt, ss and ff against 165, 244 and 209
before. With the five-transistor servo's larger capacitance on VBD the set was scaled by 1.41
(below).

Carry impulse: the off side's dip while the units switch
--------------------------------------------------------

Copies of the edge deck with a fixed offset in series with the servo's IOUT input (tt, carry
edges only, the design of the previous entry) gave 207, 172, 138, 105 and 71 pV.s on 127 to 128
and 237, 203, 169, 135 and 101 pV.s on 128 to 127 for -5, -2.5, 0, +2.5 and +5 mV. Both edges
move the same way, 13.5 pV.s a millivolt, because on both about 128 units leave the off side and
carry its level into IOUT. Split in time, the area at ss is a net charge of about 3.9 fC that has
arrived 10 ns after the edge and then decays with the output's own 168 ns, and while the units
switch the off side lies 7 to 9 mV below IOUT (3 to 10 ns after the edge; 20 to 22 mV at tt at
1 to 3 ns). 128 units of 4.1 fF at 7 mV are 3.7 fC. The falling lines pull IOUTBI down first
(SWB of the bits that turn on, SW of those that turn off) and the rising lines come a NOR delay
later.

The attempts, each on copies of the edge deck at tt, ss and ff unless named:

- Half of each feed-forward capacitor on SWB and half on SWD, whose edge comes early when a bit
  turns off and late when it turns on: 121, 227 and 138 pV.s, but the carry's error peak rose to
  4.4, 4.8 and 6.6 LSB, because 58 fF on SWD7 slowed the dummies' edge.
- No feed-forward at all (tt only): 163 pV.s, with the off side 50 mV off after the full-scale
  edges.
- Capacitors from SWD7..SWD4 to IOUTBI, 0.16 fF a unit of weight (20.5 fF on SWD7), so that the
  early rising SWD of the bits that turn off lifts the off side as the falling lines pull it down:
  140, 224 and 160 pV.s, carry peak 2.6, 3.9 and 4.4 LSB, wrong way up to 1.9 LSB. The dip at
  1 to 3 ns fell from 20 to 13 mV at tt and from 27 to 9 mV at ss, but at ss the off side still
  lies 7 mV low at 10 ns, when its slower edges switch the units.
- The same with bit 1's feed-forward capacitor: 142, 222 and 162 pV.s.

Carry impulse: the turn-on line one inverter ahead
--------------------------------------------------

Review copies of the edge deck with SW and SWB of bits 7, 6, 3 and 0, SWD7 and SWD6 and the
steering nodes of a bit-7 and a bit-0 unit saved (0.2 ns steps, carry edges) showed where the
rest of the charge comes from. On 127 to 128, SWB7 crossed 1.2 V 0.83 ns after the data edge at
tt, 0.89 ns at ss and 0.79 ns at ff, but SW6 and SW3 only at 1.32, 1.56 and 1.15 ns. From the
moment SWB7 cuts its units off the off side, their current discharges their steering nodes
(0.75 to 0.64 V at tt), and IOUT pays it back when SW7 rises, so towards IOUT the 128 units that
turn on count from SWB7's fall, while the 127 that turn off still sink from IOUT until their SW
falls. For 0.49, 0.67 and 0.36 ns both groups sink from IOUT: 2.4, 3.3 and 1.8 fC, most of the
3.9 fC that the ss carry lost. The cause is in the driver: SWB = NOR(D, SW) falls straight from
D's rise, but SW = NOR(DB, SWB) waits for the data inverter DB. Alone with their lines' loads
(1.74 pF at drive 4, 0.54 pF at drive 1) the turn-on line led by 0.39, 0.56 and 0.29 ns at tt,
ss and ff. SWB's NOR now takes D through a pass gate of the inverter's devices at 1.6 times
their length, which tracks the inverter over the corners. Alone, at the inverter's own lengths the
pass gate left the turn-on line 0.12 to 0.20 ns ahead, at twice them 0.03 to 0.09 ns behind and
at three times them 0.19 to 0.38 ns behind; 1.6 times went in (0.03 to 0.05 ns ahead).

In copies of the edge deck (tt, ss, ff) the carry impulse fell from 142, 222 and 162 pV.s to 49,
98 and 87 pV.s, and the output now lies 0.12 LSB low 10 ns after the ss carry, against 0.58.
The carry's error peak rose, from 2.56, 3.89 and 4.37 LSB to 3.47, 4.87 and 3.72 LSB: the
output now rises by the whole gap between the turning-off units' SW and the turning-on units' SW,
which their overlap had partly filled. Without the capacitors from SWD to IOUTBI the peak was
3.25, 4.60 and 3.10 LSB but the impulse 104, 107 and 173 pV.s; with the pass gate at twice the
inverter's lengths and those capacitors the ss peak read 5.03 LSB.

Servo offset: three mirrors in weak inversion
---------------------------------------------

The first run of ``offside_offset`` on the symmetrical servo read 13.8 mV at tt (sigma 7.1 mV
over the 10 samples), against the row's 5 mV. A Monte Carlo of the servo alone as a follower
(VBD tied to IOUTBI, 30 fixed seeds, tt) gave sigma 6.0 mV. At 20 nA a branch every device is in
weak inversion, so each of the three mirrors (NA to NC, PD to PO, NB to NO) adds its threshold
mismatch to the input about one to one: near 3 mV each, the pair about 2 mV. Mirrors of four
times the area (lower devices W = 2 um, L = 8 um) gave sigma 4.0 mV but 51.6 degrees at code 255,
tt, because their gates slow the mirror poles, and eight times the area made the loop unstable.

The servo is now a five-transistor OTA, so only one mirror adds its mismatch. The attempts, sigma
from the servo-alone Monte Carlo at tt:

- a plain W = 5 um, L = 5 um pair over a W = 1 um, L = 16 um mirror: 4.2 mV, and the pair's own
  drain resistance held the gain to about 48 dB, so the off side moved 4.7 mV between codes 0
  and 255. A self-cascode pair (a W = 32 um, L = 1 um device on the same gate) brought that to
  1.5 mV;
- a single W = 0.42 um, L = 32 um mirror device: 2.3 mV, but the kit's models stop at L = 20 um,
  so the mirror is two L = 16 um devices in series;
- a pull-down boost whose copy of the diode current was too large fired at balance and left the
  off side 21.8 mV off;
- with the mirror at W = 0.42 um, VBD at 0.16 V (ff, code 255) put its output device out of
  saturation and the off side lay 3 mV high; at W = 1 um it is 1.3 mV;
- pair W = 16 um, L = 8 um: 1.5 mV, with 55.7, 59.1 and 65.3 degrees at tt, ss and ff. A tail of
  77 nA (three W = 2 um, L = 8 um) and 0.22 pF more on VBD bring the margin to 59.3, 63.6 and
  67.4 degrees and the crossover to 115, 69 and 153 kHz.

That last version went in. ``offside_offset`` reads 3.56, 3.72 and 3.46 mV at tt, ss and ff
(sigma 1.9 to 2.0 mV over the 10 samples), and the servo draws 97 nA at tt against 108 nA.

Off side after the five-transistor servo: boosts out, feed-forward resized
--------------------------------------------------------------------------

With the five-transistor servo in, the off side ended 0 to 255 at tt 44 mV below IOUT and 255 to
0 42 mV below (``signoff sim`` of ``edges``). Each boost of that servo turned the excess of the
diode's copy over its reference into current through a second mirror (a pfet diode into an nfet
diode for the pull-down, the reverse for the pull-up), and when the edge was over nothing pulled
those diodes off: they drained through their own falling current, so XBI, XBD and XBU kept pulling
for microseconds. Rescaling that stage four-fold gave 28 mV. Without the boosts the same deck read
22.6 mV at tt and 4.1 mV at ff, so the boosts came out, and the servo draws 77 nA at tt.

The servo's extra 0.22 pF had also cut the feed-forward's share of VBD's capacitance: 0 to 255 at tt
moved VBD only 0.59 V at once against the 0.85 V it needs, and the off side lay 300 mV above IOUT
0.5 us later. The feed-forward capacitors are now 1.41 times the capacitance (165.5 fF on bit 7) and
the servo's extra capacitor 0.1 pF (since merged into dac_dump's XCC, now 0.31 pF), so VBD keeps
about 0.65 pF and the loop's margin is 60.7, 65.6 and 69.2 degrees at tt, ss and ff (crossover 128,
75 and 172 kHz). The same step now moves VBD 0.88 V at tt and 0.80 V at ss. The whole edge bench
reads the off side settled within 10 mV in 2.13 us at ff, and 12.0 mV and 91.8 mV off at the end of
0 to 255 at tt and ss. What is left, in the review copies of the edge deck with the inner nodes
saved: after 0 to 255 the off side has to fall 0.5 V on the drawn track's 1.84 pF, and MD only pulls
up. The lvt follower XPC conducts only while VBD lies a threshold below the off side, so near the
end of its fall the off side lags IOUT (86 mV at tt 0.5 us after the edge). The servo drives VBD 80
mV below its final level meanwhile, the off side then undershoots by 61 mV at 2 us, and the loop's
1.2 us time constant brings it back too late. At ss, cold, the lvt follower hardly conducts with VBD
where the feed-forward leaves it, and the off side still lies 320 mV above IOUT 0.5 us after the
edge. The rows ``offside_settle`` and ``offside_error`` stand in ``signoff/pending``.

Servo mirror: inner nodes above the supply at power-up
------------------------------------------------------

The whole run of the five-transistor servo failed ``startup_excursion`` at every corner: 1022,
441 and 1309 mV at tt, ss and ff against the row's 300 mV. The nodes were NB1 and NO1, between
the two series L = 16 um devices of each mirror side, which rose about 1 V above the supply just
after the 10 us ramp (the ``startup`` run's raw file at tt, searched for the largest excursion).
Both devices of a side are off while NB comes up, so the inner node's charge has no way out. A
gate capacitor of W = 2 um, L = 3 um on each inner node, as on the units' cascode sources, brings
the row to 34.5, 28.2 and 79.6 mV (the largest now PBM, the pair's inner node, at ff, 0.5 us into
the ramp), and leaves the loop's margin at 60.7, 65.6 and 69.2 degrees.

Off side's servo at fs, 1.62 V, 70 C
------------------------------------

At the crossing fs, 1.62 V, 70 C the servo holds nothing at the lowest codes. Runs at commit
495b0d0, array extracted, nominal sample, trim code 16: ``signoff sim crossings/crossings.toml
servo_loop --corner fs_hot --samples 0`` stops at code 0 because the loop gain is below 1 at its
lowest frequency (-0.4 dB at 10 Hz, read from the run's loop records), while code 127 reads 46.5 dB
and 71.7 degrees and code 255 64.2 dB and 63.8 degrees. ``offside_offset`` at the same crossing
reads the off side 19.8 mV below IOUT at code 0, and a copy of its deck at codes 0, 1, 2, 4, 8, 16,
31 and 63 reads 19.8, 19.2, 18.6, 17.5, 15.3, 11.5, 6.2 and 1.9 mV below; the offset row allows 5
mV. The same copy at code 0 with VBD and the servo's tail saved reads VBD at 1.219 V, the tail at
1.262 V and the off side at 0.980 V. At 10 uA the native dump cascode MD needs its gate about 0.24 V
above the off side there, and VBD cannot rise above the tail, which sits one pair VSG above IOUT at
1.0 V; so the servo's output stage runs out of range, and the off side is left where MD's gate
allows. The crossings had last run before the servo existed, and no locked corner (tt at 1.80 V and
27 C, ss at 1.62 V and 0 C, ff at 1.98 V and 70 C) puts the fs process at low supply and 70 C. Not
mended; MD drawn wider, so that it needs less gate drive at 10 uA, or a pair whose tail sits higher
than one VSG over IOUT would give VBD the range.
