# apaphasedac

apaphasedac is a SKY130 hard macro: an 8-bit binary-weighted current-steering DAC that sinks 0 to
10 uA (one LSB is 39.2 nA) from its output. It sets the weights of the phase shifters in a wearable
zero-IF diversity receiver. Every phase shifter has its own DACs, so the macro is built for the
least supply current that meets its linearity: 14.9 uA in all at the typical corner (the
supply_current row of the table below). A bench
reference of 0.400 V across a trimmed res_high_po string sets the full scale, and a 5-bit
production trim, set by a tester procedure in Python, takes out the resistor's process spread.

This is the first cut. Every block is on transistors and every bench runs, but the array is not
drawn yet, so every figure below comes from the schematic.

## Block diagram

```
                 VDD                          VDD
                  |                            |
     +--------- dac_mirror: M1 and a 1:1 cascoded lvt PMOS mirror ---+
     |            ^ G                                                 | IREF
     |            |                                                   v
VREF -+-> (+) dac_ota (-) <-- SENSE --+                         VBN, VBC
          two-stage Miller            |                             |
                                 dac_trim: res_high_po string     dac_array: 255 cascoded
     TOP (source of M1) -------> with 32 geometric taps,          39.2 nA units, steering
                                 5-level tap tree <-- T4..T0      pairs, 32-unit replica
                                                                    |        |
 dac_bias: beta multiplier, start-up,             D7..D0 -> dac_drive -> SW/SWB
 IB for the OTA, VBC and VBCP, VBN pre-charge                    IOUT      IOUTB
```

The OTA forces the selected tap of the string to VREF, so the pass device M1 carries
IREF = VREF / R_tap(T). The PMOS mirror copies IREF into the replica of 32 unit cells, whose gate
voltage VBN biases the 255 units of the array. Bit k steers 2^k units to IOUT or IOUTB, and the
full scale is 255 / 32 x VREF / R_tap(T).

The trim switches sit in the OTA's sense path, not in the current path. The whole string carries
IREF from TOP to VSS, and the transmission-gate tree only connects the chosen tap to the OTA's
input, which draws no current. No switch resistance enters the full scale, so every trim step is
an exact ratio of two parts of one resistor string, 1.25% a code from -18.0% at code 0 to +20.5%
at code 31 (the tap table in `tests/test_taps.py`; the trim rows of the table below measure the
steps on the schematic).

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

The table is `spec/table.md` of `make check` (which runs `signoff run signoff/apaphasedac.toml`)
on a clean clone at commit 8a193f0, 2026-12-24. Every figure comes from the schematic, at the
corners tt (1.80 V, 27 C), ss (1.62 V, 0 C, res and cap high) and ff (1.98 V, 70 C, res and cap low),
with 10 fixed-seed mismatch samples where the row asks for them. The verdict was `SIGNOFF OPEN`:
every row is met except `model_inl`, whose model is not built yet, and the planted fault in the
OTA's compensation was caught. The whole run took 8.6 minutes on 8 cores. The last six rows are
the project's own, from the design review.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full scale after the production trim against 10 uA, at 27 C and 1.80 V, at every process corner (array extracted once drawn) | at least -1.5, at most 1.5 | 0.35 | % | ss temp=27 vdd=1.8 | 0.058 | 0.35 | met on the schematic |
| full scale against its trimmed 27 C, 1.80 V value, over supply 1.62 to 1.98 V and temperature 0 to 70 C (array extracted once drawn) | at least -4, at most 4 | -2.2835 | % | ss temp=70 vdd=1.62 | -2.2835 | 1.2785 | met on the schematic |
| largest \|DNL\| over all codes (array extracted once drawn) | at most 0.8 | 0.26339 | LSB | ss sample 10 | 0.047302 | 0.26339 | met on the schematic |
| stretch: largest \|DNL\| over all codes | at most 0.5 | 0.26339 | LSB | ss sample 10 | 0.047302 | 0.26339 | met on the schematic (stretch) |
| largest \|INL\| against the line through codes 0 and 255, on the same runs as DNL (array extracted once drawn) | at most 1.5 | 0.21457 | LSB | ss sample 10 | 0.061356 | 0.21457 | met on the schematic |
| change of the output current at code 255 as the output is held anywhere from 0.5 V to 1.0 V | at most 0.5 | 0.085122 | LSB | tt | 0.06641 | 0.085122 | met on the schematic |
| code 0 to 255, real edges, into 50 kOhm to 1.0 V in parallel with 1 pF: time from the code edge until the output stays within 0.5 LSB of its final value | at most 5 | 1.986 | us | ss | 1.473 | 1.986 | met on the schematic |
| largest current from the supply over the codes, IOUTB returned to VDD, taken from a transient | at most 30 | 14.897 | uA | tt | 14.897 | 14.897 | met on the schematic |
| phase margin of the OTA in its V-to-I loop, the least over trim codes 0, 16 and 31 | at least 55 | 86.448 | deg | ss | 86.448 | 87.356 | met on the schematic |
| supply ramped from 0 V in 10 us at code 255: time from the ramp's start until the output current is within 1% of its final value | at most 50 | 26.137 | us | ss | 12.891 | 26.137 | met on the schematic |
| whole circuit, transient: output current at code 255 with the mid trim code 16 | at least 9.7, at most 10.3 | 10.006 | uA | tt | 10.006 | 10.006 | met on the schematic |
| whole circuit, transient: largest error of the settled output at the stepped codes against the line through codes 0 and 255 | at most 1 | 0.17011 | LSB | ss | 0.055166 | 0.17011 | met on the schematic |
| largest code-by-code difference between the model's INL and the transistors' INL (array extracted once drawn) | at most 0.3 |  | LSB |  |  |  | not measured |
| one LSB unit of the array at code 1: sigma over mean of its current, 30 samples | at most 0.011 | 0.010168 |  | ss, sigma/mean of 30 samples | 0.0094507 | 0.010168 | met on the schematic |
| least Vds - Vdsat over the pass device, the reference mirror, its cascodes and the OTA tail, at trim code 31 and at the trimmed code | at least 50 | 54.485 | mV | ss vdd=1.62 | 54.485 | 82.405 | met on the schematic |
| supply ramped from 0 V in 1 ms at code 255: time from VDD reaching the corner's supply until the output current is within 1% of the live operating point's | at most 50 | 0 | us | ss | 0 | 0 | met on the schematic |
| current left in the start-up and pre-charge branches at the end of the 1 ms ramp run | at most 50 | 32.952 | nA | ff | 13.476 | 32.952 | met on the schematic |
| largest full-scale step between neighbouring trim codes over all 32 codes, so that half a step stays within the trim budget | at most 1.3 | 1.2916 | % | ss | 1.2503 | 1.2916 | met on the schematic |
| smallest full-scale step between neighbouring trim codes: every code raises the full scale | at least 1 | 1.1802 | % | ss | 1.1802 | 1.2497 | met on the schematic |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice
and the sky130A PDK under `$PDK_ROOT`. It is not part of this repository. Only a last line of
`SIGNOFF PASS` means signed off. Until the model and the drawn array exist the verdict is
`SIGNOFF OPEN`, and `signoff/pending` lists everything that is still open, each with its figure or
its reason.

On a fresh machine, these two commands do all the set-up that they need:

```
make signoff    # the main job: every configuration in signoff/ signed off whole, then signoff/pending
make test       # the tests of the measurements, the trim procedure, the tap table and the sizing
```

`make check` runs both, and `.ci/run` installs what CI needs and calls `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one block a file, the top `apaphasedac.spice` with instances only; `dac_array.spice` and `dac_trim.spice` are generated by the scripts beside them |
| `benches/` | ngspice decks, one for each bench of the specification, and the production trim that each deck runs first |
| `python/apaphasedac/` | gm/ID tables (`gmid.py`), sizing, the tap table, the measurements behind every figure and the tester's trim procedure (`trim.py`) |
| `tests/` | pytest cases, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

`make gmid` writes gm/ID tables of every sized device to `build/gmid/` at tt, ss and ff.
