* testbench harness around one apaphasedac: supply, reference, trim pins and the stated load, no starting guess
* With trimming = 1 the supply is 1.80 V and dlow, a data source's starting level, is high; ramping = 1 starts the supply at 0 V and ramps it in tramp.
.include spice/apaphasedac.spice

* KLU converges the whole circuit's operating points where Sparse 1.3 cycles (no .noise here)
.options klu

.param trimming=0 ramping=0 tramp=10u tcode=16 tfirst={tcode} tswitch=1 rload=50k
.param vcorner={vdd}
.param vsup={trimming ? 1.8 : vcorner}
.param vbegin={ramping ? 0 : vsup}
.param dlow={trimming ? vsup : 0}

* supply and reference
Vsup vdd_n 0 pwl(0 {vbegin} {tramp} {vsup})
Vref vref_s 0 0.4
Rref vref_s vref 1k

* trim pins: code tfirst until tswitch, then tcode, through 1 kOhm with 2 ns edges
* Each source's dc value is its first level, so a deck can move a pin by alter without a reset.
VT4 t4_s 0 dc {vsup*(floor(tfirst/16)-2*floor(tfirst/32))} pwl(0 {vsup*(floor(tfirst/16)-2*floor(tfirst/32))} {tswitch} {vsup*(floor(tfirst/16)-2*floor(tfirst/32))}
+ {tswitch+2n} {vsup*(floor(tcode/16)-2*floor(tcode/32))})
VT3 t3_s 0 dc {vsup*(floor(tfirst/8)-2*floor(tfirst/16))} pwl(0 {vsup*(floor(tfirst/8)-2*floor(tfirst/16))} {tswitch} {vsup*(floor(tfirst/8)-2*floor(tfirst/16))}
+ {tswitch+2n} {vsup*(floor(tcode/8)-2*floor(tcode/16))})
VT2 t2_s 0 dc {vsup*(floor(tfirst/4)-2*floor(tfirst/8))} pwl(0 {vsup*(floor(tfirst/4)-2*floor(tfirst/8))} {tswitch} {vsup*(floor(tfirst/4)-2*floor(tfirst/8))}
+ {tswitch+2n} {vsup*(floor(tcode/4)-2*floor(tcode/8))})
VT1 t1_s 0 dc {vsup*(floor(tfirst/2)-2*floor(tfirst/4))} pwl(0 {vsup*(floor(tfirst/2)-2*floor(tfirst/4))} {tswitch} {vsup*(floor(tfirst/2)-2*floor(tfirst/4))}
+ {tswitch+2n} {vsup*(floor(tcode/2)-2*floor(tcode/4))})
VT0 t0_s 0 dc {vsup*(tfirst-2*floor(tfirst/2))} pwl(0 {vsup*(tfirst-2*floor(tfirst/2))} {tswitch} {vsup*(tfirst-2*floor(tfirst/2))}
+ {tswitch+2n} {vsup*(tcode-2*floor(tcode/2))})
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k

* device under test; IOUTB returns to the supply
Xdut vdd_n 0 vref iout vdd_n d7 d6 d5 d4 d3 d2 d1 d0 t4 t3 t2 t1 t0 apaphasedac

* stated load: 50 kOhm to 1.0 V in parallel with 1 pF
Vload load_s 0 1.0
Rload load_s iout {rload}
Cload iout 0 1p

* data pins through 1 kOhm from the deck's sources d7_s .. d0_s
RD7 d7_s d7 1k
RD6 d6_s d6 1k
RD5 d5_s d5 1k
RD4 d4_s d4 1k
RD3 d3_s d3 1k
RD2 d2_s d2 1k
RD1 d1_s d1 1k
RD0 d0_s d0 1k
