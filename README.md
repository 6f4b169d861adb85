# Tap-weight multiplier

This IP is one signed tap-weight multiplier for the feed-forward equalizer of a 1.25 Gb/s
multimode optical receiver on IHP SG13G2 (sg13_lv devices, 1.2 V, 1.08 to 1.32 V, 0 to 85 C). It
multiplies AC-coupled differential data by a signed differential weight voltage, in all four
quadrants, and delivers the product as a differential voltage on two rppd loads at a 0.35 V common
mode.

The core is the triode-stacked CMOS four-quadrant multiplier of Lin and Ismail ("A 1.8V High
Dynamic-Range CMOS High-Speed Four Quadrant Multiplier", Section 2), carried from 2 to 3 V down to
1.08 V. Two V-I converters each hold a pair of NMOS triode devices under NMOS cascodes. The data
drives the triode gates, and the weight sets the triode drain-source voltage of each converter
through a replica feedback attenuator, so the difference of the two converters' currents is
proportional to data times weight.

Every analog block is hand-written SPICE on the kit's devices. All four leaf cells are drawn from
the kit's PCells by short gdstk scripts, every whole-tap bench simulates their C-only extraction,
and the whole tap is assembled in one GDS whose extraction includes the wires between the cells. A behavioural model in `model/` takes its parameters from block runs at each corner
and runs long PRBS7 records through a three-tap equalizer. The datasheet, `doc/datasheet.rst`,
gives every figure at every corner with its source (model, schematic, extracted or assembled) and its run.

## Block diagram

```
            tap_input                        tap_core                            tap_mirror
 dinp --||--+-------- gp --> MT1a MT2a (triode, 4 units)  -- pp --> split-gate PMOS 1:1 --> outp --+-- 490 ohm rppd
 dinn --||--|--+----- gn --> MT1b MT2b                    -- pn --> split-gate PMOS 1:1 --> outn --+-- 490 ohm rppd
       1p   |  |             cascodes MC1* on g1, MC2* on g2 (4 units each)
          200k 200k          weight pair + RS --> PMOS mirrors --> replica stacks --> g1, g2 (K = 4)
            |  |
            vcm <----------- tap_bias: stacked-diode iref reference, cascoded stack feed,
                             replica triode stack + 5T OTA --> vcm, nbias
 wp, wn (0.6 V CM) --------> weight pair in tap_core
       ^
 weight_dac: code[5:0] --> inverter pairs --> PMOS switch pairs --+--> wp --+-- RL --+
             iref --> NMOS 1:4 --> 32-unit PMOS diode (pref)      |         |        m -- RM -- vss
                      64 PMOS units of 2.5 uA, binary-weighted ---+--> wn --+-- RL --+
```

Converter 1 (MT1a, MT1b at Vx1) and converter 2 (MT2a, MT2b at Vx2) have crossed drains, so

    I(pp) - I(pn) = Kt (v(gp) - v(gn)) (Vx1 - Vx2)

and a positive weight (wp above wn) raises Vx1 and lowers Vx2.

## Ports

| Cell | Ports | Contents |
|---|---|---|
| tap (top) | dinp dinn wp wn iref outp outn vdd vss | wires the four leaf cells, ties vrg to vcm |
| tap_input | dinp dinn vcm gp gn vss | two 1 pF cap_cmim, two 200 kohm rhigh to vcm |
| tap_core | gp gn wp wn vcm nbias pp pn vdd vss | 16 triode units, 16 cascode units, weight pair, two replica stacks, g1/g2 decoupling |
| tap_bias | iref vcm vrg nbias vdd vss | stacked-diode iref reference and nbias filter, cascoded stack feed with an interleaved PMOS copy, replica triode stack, 5T OTA with a common-centroid pair, vcm decoupling |
| tap_mirror | pp pn outp outn vdd vss | two split-gate PMOS mirrors of 8 units a device, four rppd units a load |
| weight_dac | code5 code4 code3 code2 code1 code0 iref wp wn vdd vss | signed 6-bit code (two's complement, -31 to +31) to the tap's weight: 96 PMOS units of 2.5 uA in one common-centroid array (32 of them the reference diode), six PMOS switch pairs with their inverter drivers, an NMOS 1:4 copy of iref, and the rppd load RL, RL, RM |

vrg is the replica gate of the bias loop. It is a port of its own so that a loop-gain probe can
open the loop in a testbench. The top cell ties it to vcm.

Every testbench drives dinp/dinn through 100 ohm per side (PRBS7 with 30 ps edges in the eye bench), wp/wn through 1 kohm
per side around 0.6 V (full weight is +/-300 mV differential), sources 20 uA into iref and loads
each output with 200 fF for the other taps and the slicer.

## Results

The figures below come from `signoff run signoff/tap.toml --release`, run in a clean clone of
commit 5ce0aaf. Every whole-tap bench simulates each of the four leaf cells on its C-only
extraction (Magic, through signoff), at the five corners of the specification. The bandwidth of
the assembled tap, whose extraction adds the wires between the cells, comes from `signoff run
signoff/assembly.toml` on the same commit. The datasheet, `doc/datasheet.rst`, has the same
figures with each row's source and run, the curves, the model's parameters and the comparison
with the published circuit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| gain at full weight, 10 MHz (V/V) | >= 0.7 | 0.863 | 0.753 | 0.746 | 0.988 | 0.791 | extracted cells |
| -3 dB bandwidth at full weight (MHz) | >= 600 | 821 | 689 | 779 | 927 | 816 | extracted cells |
| -3 dB bandwidth of the assembled tap (MHz) | >= 600 | 818 | 686 | | | 812 | assembled tap |
| THD, 300 mVpp at 100 MHz (%) | <= 2 | 0.44 | 0.38 | 0.17 | 0.68 | 0.37 | extracted cells |
| weight INL (% FS) | <= 3 | 1.99 | 1.71 | 0.88 | 2.10 | 1.41 | extracted cells |
| feedthrough at zero weight, 300 MHz (dB) | <= -26 | -62.5 | -60.3 | -61.8 | -64.2 | -60.1 | extracted cells, no mismatch |
| feedthrough under mismatch, 3 sigma (% FS) | -5 to 5 | 3.9 / -3.6 | | | | | extracted cells, 30 samples at tt |
| output offset, 3 sigma (mV) | -15 to 15 | 7.2 / -7.0 | | | | | extracted cells, 30 samples at tt |
| power (mW) | <= 5 | 3.86 | | | | | extracted cells |
| data common mode (V) | 0.70 to 0.80 | 0.540 | 0.574 | 0.601 | 0.497 | 0.494 | extracted cells, out of reach |
| PRBS7 eye at 1.25 Gb/s (mV) | >= 150 at tt, >= 100 | 248 | 208 | 217 | 281 | 229 | extracted cells |
| bias loop phase margin (deg) | >= 60 | 70.6 | 70.8 | 72.4 | 69.7 | 72.9 | extracted cells |
| start-up after the supply ramp (us) | <= 5 | 0.98 | 1.24 | 1.58 | 0.65 | 1.14 | extracted cells |
| bandwidth, stretch (MHz) | >= 1000 | 821 | 689 | 779 | 927 | 816 | extracted, missed at every corner |
| output noise to 1 GHz, stretch (uVrms) | <= 500 | 404 | 421 | 393 | 389 | 484 | extracted cells, .noise estimate |
| model bandwidth against transistors (%) | <= 10 | 1.8 | 1.0 | 2.5 | 2.1 | 3.4 | model against extracted cells |
| model gain against transistors, 10 MHz (%) | <= 5 | 0.14 | 0.20 | 0.22 | 0.18 | 0.14 | model against extracted cells |
| equalized eye, 350 m of OM1, three taps (mV) | >= 100 | 138 | 110 | 116 | 165 | 123 | model, 10^5 bits of PRBS7 |
| full-code gain with the weight DAC, 10 MHz (V/V) | >= 0.7 | 1.031 | 0.943 | 0.893 | 1.106 | 1.178 | extracted DAC and cells, `signoff run signoff/ffe.toml` in the clean-clone `.ci/run` on 6aacbaa |
| steps of the gain against the DAC code | 0 | 0 | 0 | 0 | 0 | 0 | extracted DAC and cells, same run |

The two mismatch rows give mean plus and mean minus 3 sigma, and both sides are held. The
feedthrough-under-mismatch row belongs to this project, not to the specification: a symmetric
schematic has no feedthrough, so the zero-weight output is also judged with the kit's mismatch
drawn on every device.

The drawn cells alone, from `signoff run signoff/drawn.toml` on the same commit: all four pass
the kit's DRC with zero errors and match in LVS, and each meets its block row on its extraction at
tt, ss_hot and ff_hot. tap_input's divider a_in is 0.789 to 0.810 with the core's gates on it (at
least 0.75), the core's transconductance at full weight 1.77 mS at ss_hot (at least 1.68), tap_bias
copies 0.994 to 1.025 times 4 iref into the replica stack (0.97 to 1.03), and the mirror's pp pole
is 1722 MHz at ss_hot (at least 1500). `signoff run signoff/assembly.toml` passes DRC and LVS on
the whole tap. `layout/rules.py` finds the worst LU.b distance at 10.8 um (at most 20 um) and no
wide-line spacing under its rule on every cell and on the assembly.

### Release

`signoff run signoff/tap.toml --release` in a clean clone of commit 5ce0aaf exited 0, and its last
line was:

    SIGNOFF OPEN tap (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The tap is released with the data common-mode row unmet, and it is not signed off on that row.
vcm settles at 0.494 V (ff_hot) to 0.601 V (ss_cold) against 0.70 to 0.80 V, because vcm is the
triode threshold plus its overdrive and the threshold alone moves 0.15 V over the five corners.
The locked row names its three recorded attempts (`doc/attempts/`) as out of reach, so a release
prints it with its figure and ends SIGNOFF OPEN, never SIGNOFF PASS. Every other row is met at
every corner and both planted faults are caught.

### Supply and common-mode rejection

`make rejection` runs `benches/psrr.sp` (1 V of AC on vdd) and `benches/cmrr.sp` (both data pins
in phase) on the extracted cells at +300 mV of weight. The mismatch figures are the ones that
matter, because a symmetric circuit rejects perfectly. With 30 fixed-seed mismatch samples at tt
(the clean clone of the release, commit 75fd93c, whose circuit is that of 5ce0aaf), the worst
sample gives:

| Figure | 1 MHz | 10 MHz | 100 MHz | 300 MHz |
|---|---|---|---|---|
| vdd to differential output (dB) | -53.6 | -54.1 | -41.6 | |
| vdd to common-mode output (dB) | -20.8 | -21.9 | -7.7 | |
| CMRR (dB) | | 35.4 | | 34.2 |

The data common mode reaches the differential output only through the mismatch of the four
triode devices and of the two mirror halves, since pp and pn each collect one triode device of
each converter. They gate nothing. The datasheet has every corner.

### Over the operating range

Over the five corners and the seven crossings of `crossings/crossings.toml` the gain runs from
0.746 (ss_cold) to 0.988 V/V (ff_cold), a spread of 1.32, with the four leaf cells extracted
(`make crossings` on 3f9b99c, whose tap is that of the release 5ce0aaf; doc/crossings.rst). There the bandwidth is at least 681 MHz (ss_bcs_hot), the INL at most
2.77% FS (ss_bcs_cold), the THD at most 0.68% (ff_cold), the eye at least 208 mV (ss_hot), the
bias loop's phase margin at least 65.0 deg (ss_bcs_hot) and the start-up at most 1.58 us
(ss_cold). The data common mode misses its row at all twelve conditions (0.463 to 0.612 V), and
the output common-mode aim of the design (0.30 to 0.40 V) is missed at five.

The tap multiplies in all four quadrants: the signed gain at 10 MHz runs from -0.863 V/V at
-300 mV weight to +0.863 V/V at +300 mV (`ac` bench, tt, extracted cells), and the eye is open at
both weight signs.

## Layout

`make layout` draws the four leaf cells, the assembled tap and the weight DAC into `build/gds/` (never committed).
Each cell has one script in `layout/`, and `layout/kit.py` holds the few helpers they share. Every
device is the kit's own PCell, made through KLayout's Python module one at a time, and every wire
is an explicit shape.

| Cell | Size | Rows |
|---|---|---|
| tap_input | 68 x 67 um | two halves mirrored about the middle, each a 1 pF cap_cmim with its bottom plate (Metal5, the larger substrate parasitic) on the data pin and its top plate on the triode gate, and a straight 61.7 um rhigh bar to vcm, inside a substrate ring |
| tap_core | 97 x 76 um | four tail rows (ABBA, BAAB, BAAB, ABBA), the weight pair (ABBA) with RS below it, the four weight-path PMOS in one well, then the triode and cascode columns in the order 1a 2b 1b 2a 2a 1b 2b 1a twice with a replica stack at each end; the two g1/g2 capacitors lie over the tails |
| tap_bias | 99 x 59 um | the 14 iref units of the reference (B), the stack feed (R) and the OTA tail (T) in one common-centroid array of four rows (TRRT, RBXR, RXBR, TRRT), the ten cascode units below them (FFFFCCFFFF), the OTA pair ABBA, MPB and MPT interleaved ABABBABA in one well with the OTA load, the replica stack, and the vcm capacitor over the array |
| tap_mirror | 51 x 33 um | four PMOS rows of eight units plus dummies, each device with two units a row, the gate resistors beside the well, and the ten load units (P N N P P N N P between dummies) below |
| tap | 202 x 129 um | tap_core at the origin, tap_mirror north of it, tap_bias west of it and tap_input above tap_bias; every wire between them on Metal5 |
| weight_dac | 44 x 75 um | the 96 PMOS units in one 8 x 12 common-centroid array inside a ring of dummies (the reference diode and the sign bit in a checkerboard, the lower half the upper half turned by 180 degrees, every group but the two single units centred exactly), the switch pairs in a row below it with each bit's two inverters under its pair, the load pair RL between dummy resistors, RM below it, and the NMOS 1:4 copy of iref as ten units in two rows |

Every matched row has a dummy at each end, every NMOS row has a substrate tie row beside it and
every PMOS row an n-well tie. The iref units of tap_bias keep the 5 um fingers of the core's tails,
which they set through nbias, so they stand in a 4 x 4 array: one row of 14 would be about 290 um
long, and refolded to 20 um fingers they copied the tails at half the current. Each pair of nets
(gp/gn, g1/g2, pp/pn, outp/outn, wp/wn) is routed mirror-wise, inside the cells and between them:
in the assembly gp and gn each run 53.3 um and pp and pn each 24.6 um.

`signoff/drawn.toml` (kind analog) checks DRC, LVS and extraction of the four leaf cells and the
weight DAC, with one block row on each: tap_input's divider (`benches/input.sp`), the core's
transconductance at full weight (`benches/core.sp`), tap_bias's copy of 4 iref into the replica
stack (`benches/bias.sp`), the mirror's pp pole (`benches/mirror.sp`) and the weight DAC's full
scale on its own (`benches/dac_static.sp`). `signoff/assembly.toml` (kind analog) checks DRC,
LVS and extraction of the top cell tap, and holds the bandwidth of the assembled tap at tt,
ss_hot and ff_hot (`benches/ac.sp`). `make rules` runs `layout/rules.py`, the project's own
measurement of LU.b and of the wide-line spacings, on every cell and on the assembly. `make
pictures` draws the pictures below with `layout/picture.py`.

![tap layout](doc/tap.png)

![tap_input layout](doc/tap_input.png)

![tap_core layout](doc/tap_core.png)

![tap_bias layout](doc/tap_bias.png)

![tap_mirror layout](doc/tap_mirror.png)

![weight_dac layout](doc/weight_dac.png)

## Behavioural model

`model/tap.py` is the tap as equations: the input high-pass and divider a_in, the signed core gain
against weight G(w) = c1 w + c2 w^2 + c3 w^3, the cubic term k3 at the triode gates, the
zero-weight feedthrough, the pp and output poles, the offset and the output noise density.
`model/params.py` has one function for each parameter, which derives it from a block run's
vectors. The `model` bench of `signoff/tap.toml` (`python3 -m model.bench`) writes the decks of
`benches/model/` around the corner's header and netlist that signoff gives it, so the drawn cells
are simulated extracted, and loads each block with its next stage: tap_input drives the core's
gates, the core drives tap_mirror, and tap_mirror sees the core's cascode drains. It then runs the
whole tap's ac response and prints the model's and the transistors' bandwidth and gain with their
errors, and runs 10^5 bits of PRBS7 through 350 m of OM1 fibre (`model/channel.py`) and a three-tap
equalizer of the corner's model (`model/equalizer.py`). `make model-speed` runs 10^6 bits through
the equalizer and prints its speed (10.1 s, `.ci/run` on db1f394), then 10^6 bits of the adaptive
equalizer from reset (about 3.7 x 10^6 bits per second on one core, `make model-speed` on 7fa3d8f),
which takes the data, the fibre and the taps in their periodic steady state over one PRBS7 period.

## Adaptive equalizer

The tap is one of three in a feed-forward equalizer. Three hold sections in cascade step on the
same edge of the bit clock, so the pre, main and post taps hold x(n+1), x(n) and x(n-1) together.
The three products are summed on one 490 ohm pair through load-free output mirrors (1:1 for the
main tap, 1:3 for the side taps), where a data slicer (at 0) and an error slicer (at +dLev) sample
the sum on the next edge, and sign-sign LMS logic steps the weight DACs of the pre and post taps
and the dLev DAC. The main tap's DAC has its code tied to +31. Every block is built: the model,
the logic and the weight DAC, and the hold sections, clock buffer, output mirrors, summing load,
slicers and level DAC as first-cut schematics at tt, which the `equalizer` bench runs as one
circuit with the logic live in ngspice's d_cosim. `signoff/ffe.toml` signs it off.

```
 clk_in --> clock_buffer --> ck, ckb to the hold sections and both slicers; ck to the logic
 din --> hold_section 0 --+--> tap pre  (tap_input, tap_core, tap_bias) --> mirror_side 1:3 --+
                          +--> hold_section 1 --+--> tap main --> mirror_main 1:1 -----------+--> op, on --+--> slicer, ref 0     --> d
                                                +--> hold_section 2 --> tap post --> mirror_side 1:3 --+      +--> slicer, ref +dLev --> e
 sum_load: 490 ohm rppd pair, a bleed trimmed by a common-mode loop to vref (level_dac's divider)
 weight_dac (pre), weight_dac (post), weight_dac (main, code +31), level_dac (dLev) <-- lms_logic <-- d, e
```

| Cell | Ports | Contents |
|---|---|---|
| equalizer (top) | dinp dinn clk_in ck d e pre5..pre0 post5..post0 lev5..lev0, an iref for each block, op on vdd vss | wires the blocks below with three released taps and three weight DACs; dinp and dinn are DC-coupled to the first hold section's master PMOS switches and take the 0.82 V common mode that the benches drive, since at a lower common mode those switches lose their overdrive at the slow corners and the equalizer fails, near mid-supply outright |
| hold_section | inp inn ck ckb iref outp outn vdd vss | master PMOS switch and 20 fF, NMOS follower with its body on its source and a cross-coupled gain restore, slave NMOS switch and 30 fF, PMOS follower with a gain restore; tracks while ckb is high, then while ck is high, so the output steps just after each rising edge of ck |
| clock_buffer | clk_in ck ckb vdd vss | two inverters for ck, a pass gate and an inverter for ckb, and a cross-coupled pair that pulls their crossings together |
| mirror_main | pp pn op on vdd vss | the released tap_mirror's split-gate PMOS 1:1 without its rppd pair |
| mirror_side | pp pn op on vdd vss | the same mirror at 1:3, with a 170 ohm split resistor |
| sum_load | op on iref vref vctl vbl vdd vss | the node's only 490 ohm rppd pair, a degenerated NMOS bleed on each side, a 100 kohm common-mode sense and a PMOS-input amplifier to vref; the parent wires vctl to vbl, where the loop bench breaks it |
| slicer | inp inn refp refn ck q qb vdd vss | PMOS-input StrongARM latch with a crossed reference pair, so the threshold is refp - refn, and an SR output stage with keepers that holds the decision for the UI |
| level_dac | code5..code0 iref vref refp refn vdd vss | 6-bit binary PMOS units of 0.625 uA steered into a 4 kohm pair over a 2.44 kohm common leg, 4 mV a code at 0.35 V, with vref from a divider between refp and refn |

`model/adaptive.py` is the equalizer as equations: the fibre, the three held sections of
`model/delay.py` on one clock edge (each with its gain and its one-pole settling; the all-pass
form with a delay error is kept for comparison), the three tap models
with 1:1 and 1:3 output mirrors into one node, the DAC quantisation with symmetric ends, the
slicers and the update rule of `model/lms.py`:

    only on bits with d(n) = +1:   s = sign(y(n) - dLev)
    pre -= mu s d(n+1)      post -= mu s d(n-1)      dLev += mu_L s      (saturating)

The `adapt` bench (`python3 -m model.adapt`) builds each corner's tap model from block runs on the
extracted leaf cells, with the mirror's outputs loaded by the equalizer's node (155 fF a side
beside the mirror's own drains, within the node's 200 fF), adapts from reset over 2 x 10^5 bits
of PRBS7 through 350 m of OM1 with the held sections at the edge of their budget, and prints the
vertical eye over the last 10^4 bits (the all-pass form at both edges of its delay tolerance is
printed beside it, not judged). `make study` runs the budget study outside CI and
writes doc/equalizer_budget.rst and doc/equalizer_adaptation.png.

| Budget (doc/equalizer_budget.rst) | Value |
|---|---|
| Weight DAC | 6 bits, codes -31 to +31, settles to half an LSB within 25.6 ns |
| dLev DAC | 6 bits of 4 mV, start code 0 |
| mu, update rate | 1/8 LSB a step, one update every 32 bits |
| Hold section | held form, three sections on one edge; gain at least 0.85, each held step settled to 1% within 700 ps |

### The equalizer on transistors

`benches/equalizer.py` is the whole-equalizer bench. It runs the model at its corner for the
logic's start codes (the held sections at the edge of their budget, the DAC's full scale from its
own block run), writes 300 mVpp of PRBS7 through 350 m of OM1 as a piecewise-linear source
(`benches/gen_fibre.py`, from `model/channel.py`) through 100 ohm a side, and the bit clock
through 50 ohm with 50 ps edges, and runs `benches/equalizer.sp` through the corner's header and
netlist with the logic (`rtl/lms_logic.sv` inside `tb/lms_cosim.sv`) compiled by Icarus and live
in d_cosim. adc_bridge and dac_bridge carry explicit delays and 50 ps edges, and the d and e
bridges 0.40 ns more than the clock's, the flow's latest input delay. 20 bits of reset, 30 to
settle and one judged PRBS7 period of 127 bits with the logic running; 20 ps steps, chosen by
halving once at tt (the deck says what 10 ps changed). It prints the node's eye at the data
slicer's sampling instant, the decision errors of the captured decisions against the sent bits,
the codes' range, the node's common mode, the power and its CPU time.

| Figure at tt | Value | Source and run |
|---|---|---|
| eye at the data slicer's sampling instant (equalizer_function_tt, >= 120 mV) | 147.5 mV | schematic blocks with the drawn taps and weight DACs extracted, `signoff run signoff/ffe.toml` in the clean-clone `.ci/run` on ac8ce81 |
| decision errors over the judged PRBS7 period (equalizer_decisions, 0) | 0 | same run |
| node common mode over the judged bits | 0.354 V | same run |
| power, logic excluded (at most 20 mW) | 17.2 mW | same run |
| start codes from the model: pre, post, dLev | -12, -23, 20 | model at tt inside the same run, 139.7 mV of modelled eye |
| CPU time of the transistor run | 768 s | same run |

![Whole equalizer at tt](doc/equalizer_eye.png)

The plot above is from the run of the same deck at tt on 7f3ad67 (`signoff sim signoff/ffe.toml
equalizer --corner tt`, then `python3 benches/equalizer_plot.py RUN_FOLDER doc/equalizer_eye.png`),
whose eye, decisions and node common mode equal those of the CI run above: the node over the judged bits folded on the rising edge of ck, with the
samples at the edge, and the codes. Over the 157 bits that it runs the logic makes about five updates of 1/8 LSB, so the
codes stay at their start values. The block benches, each with its next stage as its load, print
the block rows of the plan. Every figure below is from `signoff run signoff/ffe.toml` in the
clean-clone `.ci/run` on ac8ce81: the new blocks are first-cut schematics, the taps and the weight
DACs their C-only extractions, and the adapted eye is the model's. The figures that miss their
limit stand in `signoff/pending` with their causes; only tt was designed for.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| hold_gain (V/V) | >= 0.85 | 0.901 | 0.847 | 0.875 | 0.921 | 0.909 |
| hold_accuracy (%) | <= 2 | 0.86 | 1.51 | 0.79 | 0.71 | 1.14 |
| hold_settling (ps) | <= 700 | 677 | 698 | 687 | 650 | 683 |
| hold_master_overdrive (V) | >= 0.2 | 0.277 | 0.280 | 0.232 | 0.295 | 0.344 |
| hold_slave_overdrive (V) | >= 0.2 | 0.424 | 0.321 | 0.308 | 0.539 | 0.548 |
| clock_skew (ps) | <= 20 | 11.3 | 14.9 | 14.5 | 8.2 | 8.8 |
| clock_rise, clock_fall (ps) | <= 60 | 43.0, 41.0 | 58.0, 56.4 | 56.2, 54.3 | 34.1, 32.8 | 36.1, 35.5 |
| slicer_delay, 5 mV (ps) | 100 to 400 | 235 | 385 | 409 | 153 | 160 |
| slicer_delay_full, 150 mV (ps) | 100 to 400 | 174 | 278 | 283 | 119 | 125 |
| slicer_kickback (mV) | <= 1 | 0.47 | 1.36 | 1.17 | 0.27 | 0.31 |
| slicer_reference (mV) | -2 to 2 | 1.92 | 1.27 | 1.30 | 0.82 | 0.64 |
| level_dac_step (mV) | 3.6 to 4.4 | 3.99 | 4.17 | 4.07 | 3.81 | 4.66 |
| level_dac_dnl (LSB) | <= 0.5 | 0.010 | 0.014 | 0.016 | 0.007 | 0.007 |
| level_dac_settling (ns) | <= 25.6 | 8.0 | 9.6 | 9.6 | 6.4 | 11.2 |
| node_common_mode_low, _high (V) | 0.30 to 0.40 | 0.353 to 0.357 | 0.354 to 0.361 | 0.354 to 0.358 | 0.352 to 0.356 | 0.354 to 0.361 |
| node_capacitance (fF) | <= 200 | 265 | 269 | 276 | 258 | 267 |
| node_bandwidth (MHz) | >= 1000 | 1362 | 1237 | 1415 | 1441 | 1258 |
| side_share | 0.32 to 0.345 | 0.333 | 0.334 | 0.333 | 0.333 | 0.333 |
| side_mirror_pole (MHz) | >= 1500 | 3157 | 2819 | 3552 | 3274 | 2913 |
| equalizer_common_mode_stability (deg) | >= 60 | 83.0 | 85.4 | 81.2 | 83.0 | 84.5 |
| equalizer_startup (us) | <= 5 | 1.03 | 1.04 | 1.03 | 1.02 | 1.05 |
| equalizer_function (mV) | >= 100, >= 120 at tt | 147.5 | 92.1 | 116.2 | 177.2 | 172.8 |
| equalizer_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| node common mode in the equalizer (V) |  | 0.354 | 0.370 | 0.359 | 0.338 | 0.416 |
| equalizer_power (mW) | <= 20 | 17.2 | 13.6 | 12.6 | 21.8 | 23.5 |
| adapted_eye, model (mV) | >= 100 | 139.7 | 120.6 | 122.1 | 157.3 | 152.5 |

The slicer's offset over 30 fixed-seed mismatch samples at tt is +17.7 / -16.0 mV (mean plus and
minus 3 sigma) against 15 mV. The planted fault `hold_clock_phases_swapped` (the master's
switches on ckb and their dummies on ck) is caught by hold_accuracy at every corner.


`rtl/lms_logic.sv` is the logic in SystemVerilog. A two-flop reset release, a capture shift
register on the bit clock with no logic between its flops, a Johnson divider on the falling edge
that gives the update clock, a snapshot of d(n+1), d(n), d(n-1) and e(n) on the update clock's
rising edge and the saturating accumulators on its falling edge.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | bit clock, 1.25 GHz |
| rst_n | in | active-low reset; codes go to the start codes, parameters PRE_START, POST_START and LEVEL_START (0 by default) |
| d | in | data decision, 1 for +1 |
| e | in | error sign, 1 where the sample lies above +dLev |
| code_pre, code_post | out | signed 6-bit DAC codes |
| code_dlev | out | unsigned 6-bit dLev code |

`tb/lms_tb.sv` is its self-checking Icarus testbench. `python3 -m tb.lms_bench` writes vectors
from a seeded model run at tt (decisions, error signs and the model's codes after each update),
runs the testbench on them with a reset at start-up and one in the middle of the run, and prints
the mismatches and the output bits that are X or Z after reset. A vectors file that is missing,
truncated or garbled stops the bench with an error.

| Row of signoff/ffe.toml | Figure | Run |
|---|---|---|
| adapted_eye | 143.3 (tt), 116.7 (ss_hot), 120.9 (ss_cold), 167.1 (ff_cold), 130.0 (ff_hot) mV | model, `adapt` bench, `signoff run signoff/ffe.toml` in `.ci/run` on f562c1d |
| lms_bench_failures, lms_reset_unknowns | 0 and 0 | RTL in Icarus, `lms_bench`, `signoff run signoff/ffe.toml` in `.ci/run` on f562c1d |
| lms_setup_slack_slow, lms_hold_slack_slow | 0.041 and 0.213 ns | routed block, `lms_flow`, `signoff run signoff/ffe.toml` in `.ci/run` on f562c1d |
| lms_setup_slack_fast, lms_hold_slack_fast | 0.259 and 0.116 ns | routed block, `lms_flow`, `signoff run signoff/ffe.toml` in `.ci/run` on f562c1d |
| lms_route_violations | 0 | routed block, `lms_flow`, `signoff run signoff/ffe.toml` in `.ci/run` on f562c1d |

`flow/run.sh` runs the kit's stock OpenROAD flow on the logic with both the slow (1.08 V, 125 C)
and the fast (1.32 V, -40 C) Liberty, the bit clock at 800 ps, the update clock generated on the
gate after the divider, a 5% derate and a 50 ps hold margin, and the ihp-sg13g2 settings for the
clock tree's fanout and the routing tracks. The `lms_flow` bench (`python3 flow/lms_flow.py`) runs
it and times the routed block with one Liberty file at a time, the extraction scaled by 1.11 and
0.89. The routed block is 117 x 117 um with 363 cells (53 registers), and the flow took 96 s on
two cores (`lms_flow` in `.ci/run` on f562c1d). After the clock tree, `flow/post_cts.tcl` adds delay cells on the four snapshot inputs
until they hold at the slow corner, because the update clock reaches them about 0.75 ns after the
bit clock, and the two-corner session's own hold repair gives the fast corner the slow corner's
latency up to the divider. `python3 flow/picture.py` draws doc/lms_logic.png.

![Routed LMS logic](doc/lms_logic.png)

### Weight DAC

`cells/weight_dac.spice` turns the logic's signed 6-bit code into the tap's differential weight
around 0.6 V. It steers binary-weighted PMOS units of Iu = 2.5 uA into a pair
of rppd loads RL, whose middle node goes to vss through RM. The sign bit is inverted into offset
binary, and one fixed unit always feeds wn, so

    v(wp) - v(wn) = 2 c Iu RL      (c = -31 to +31, the two ends equal and opposite)
    common mode   = 32 Iu RL + 64 Iu RM

The sum of the two output currents is the same at every code, so the common mode does not step
with the code. Iu is copied from iref (NMOS 1:4 into a PMOS diode of 32 array units), so the full
scale and the common mode both follow the rppd sheet over the corners. The output only drives the tap's
weight-pair gates, so no DC flows out of the DAC.

`benches/dac.sp` drives the code through 1 kohm a bit from a code voltage, sweeps the DAC's output
over every code and then runs the released tap's signed 10 MHz gain at each code, with the tap's
data through 100 ohm a side and 200 fF on each output (`benches/dac_dut.inc`).
`benches/dac_step.sp` steps the code with 50 ps edges (-1 to 0, 0 to -1, -1 to -31, -31 to +31,
+31 to -31) and prints the settling to half an LSB. Both run on the extracted DAC and tap cells.

| Row of signoff/ffe.toml | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| dac_full_code_gain (V/V) | >= 0.7 | 1.031 | 0.943 | 0.893 | 1.106 | 1.178 |
| dac_monotonic (steps) | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_full_scale (mV) | >= 300 | 352.0 | 362.6 | 356.0 | 338.2 | 408.8 |
| dac_dnl (LSB) | <= 0.5 | 0.006 | 0.027 | 0.017 | 0.004 | 0.006 |
| dac_inl (LSB) | <= 0.5 | 0.040 | 0.145 | 0.093 | 0.025 | 0.032 |
| dac_common_mode_low, _high (V) | 0.55 to 0.75 | 0.599 to 0.603 | 0.618 to 0.630 | 0.606 to 0.614 | 0.575 to 0.577 | 0.697 to 0.704 |
| dac_settling (ns) | <= 25.6 | 5.07 | 5.76 | 4.32 | 4.64 | 8.09 |

These figures are from the extracted DAC and tap cells, `signoff run signoff/ffe.toml` in the
clean-clone `.ci/run` on 6aacbaa. The first two rows are the locked rows, the others the project's own. The
slowest step is -1 to -31, where most switch nodes rise together and kick the units' gate line.
The DAC alone gives 352.0, 362.6 and 408.8 mV of full scale at tt, ss_hot and ff_hot on its
extraction (`dac_alone_full_scale` of `signoff/drawn.toml`, same run). The fault
`dac_sign_switches_swapped` (the sign bit's switches wired to the wrong outputs, in the netlist
and the layout script) is caught by dac_monotonic.

At the carry from -1 to 0 every bit switches, and the output dips by about five LSB for under a
nanosecond before it settles (`dac_step` at tt, extracted, in the plot below). At ss_hot the units
on the high output keep about 0.23 V of Vsd against a vdsat near 0.19 V (schematic operating point
at +31, from a one-off deck that is not kept in the project), which is where the 0.145 LSB of INL
comes from.

Over the seven crossings of `crossings/crossings.toml` (`make crossings` on 3f9b99c,
doc/crossings.rst) the full-code gain stays at 0.748 V/V or more and no step goes against the
code, but with ss devices and bcs rppd the full scale falls to 296.7 mV (ss_bcs_cold) and the
common mode to 0.504 V, under the project's own 300 mV and 0.55 V. Both stand in
`signoff/pending`.

![Weight DAC driving a released tap](doc/datasheet/weight_dac.png)

The model takes the weight at full code from the weight DAC's own block run at each corner
(`benches/model/dac_full.sp`, run inside the `adapt` bench).

![Adaptation from reset](doc/equalizer_adaptation.png)

## Running it

You need the `signoff` command, which is the project's sign-off tool, ngspice 45, the ihp-sg13g2
kit under `$PDK_ROOT`, and Python 3.11. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. Today the run of `signoff/tap.toml` ends with `SIGNOFF OPEN`, because the data
common-mode row is out of reach and stays in `signoff/pending`; the runs of `signoff/drawn.toml`
and `signoff/assembly.toml` end with `SIGNOFF PASS`. The run of `signoff/ffe.toml` ends with
`SIGNOFF OPEN`: the whole equalizer meets its eye and decision rows at tt and its common-mode
loop's phase margin at every corner, and the rows that its first-cut blocks miss at the other
corners stand in `signoff/pending` with their figures. Nothing that ends OPEN is signed off.

Besides ngspice, the equalizer's logic needs Icarus Verilog 13 (`iverilog`, `vvp`; Debian's 12
cannot read the testbench's vectors), Yosys, OpenROAD and the stock OpenROAD flow under
`$FLOW_HOME` with its ihp-sg13g2 platform.

Run the main job, the whole tap on PRBS7 at the typical corner, which prints the eye:

    make prbs

Run the tests (pytest, then `signoff run` on each configuration in `signoff/`, the tap's and the
equalizer's beside the others because they take longest, with their logs printed at the end and
the time of each configuration):

    make check

`.ci/run` passes in a clean clone of c0235ce and took 34.9 minutes on this 8-core machine, over
the 30 minutes that it should keep; that stands in `signoff/pending`. The whole-equalizer bench
takes 13 to 15 CPU minutes at each corner.

Both commands first check that ngspice, signoff and the kit are there and install the packages of
`requirements.txt` into the running `python3` (a virtual environment's, when one is active) if
any is missing, so they work in a fresh clone.

Other targets: `make bench-NAME CORNER=ss_hot` runs one bench at one corner, `make datasheet`
writes the tables and plots of `doc/datasheet/` from the report of the last whole `signoff run
signoff/tap.toml` and from its own bench runs (about 15 minutes), `make sizing size`
builds the gm/ID tables and prints the device sizes and margins, with each drawn cell's port
capacitance taken from its extraction, `make rejection` prints the supply and common-mode
rejection at the five corners and over 30 mismatch samples, `make generated` rewrites the decks that
scripts type out (`benches/inl.sp`, `benches/prbs7_pwl.inc`), and `make crossings` runs every
bench at the five corners and seven crossings of `crossings/crossings.toml` and writes
`doc/crossings.rst` (about 30 minutes on 8 cores, outside CI). `.ci/run` installs what it needs,
checks that the generated decks are current, builds the tables and runs `make check`.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the four leaf cells, the top cell, the weight DAC, the equalizer's blocks (hold section, clock buffer, output mirrors, summing load, slicer, level DAC) and its top netlist, hand-written SPICE |
| benches/ | one ngspice deck a bench, the testbench harnesses `tap_dut.inc` and `dac_dut.inc`, the deck generators, the whole-equalizer bench with its fibre source writer and its plot |
| measure/ | the measurement code that the benches run as post scripts |
| model/ | the behavioural model, its parameters from block runs, the model bench, the fibre, the equalizer, the adaptive equalizer with its delay sections and LMS rule, the adapt bench, the budgets and their study |
| rtl/ | the sign-sign LMS logic in SystemVerilog |
| tb/ | its self-checking Icarus testbench, the `lms_bench` runner and the d_cosim wrapper of the equalizer bench |
| flow/ | the stock OpenROAD flow's configuration, constraints and scripts for the logic, and the `lms_flow` bench |
| datasheet/ | the scripts of `make datasheet` and the configuration of the published-form bench |
| sizing/ | the gm/ID sweep, the table lookup and the sizing script |
| signoff/ | the configurations (the tap's rows, the drawn leaf cells and weight DAC, the assembled tap, the equalizer's adaptation, logic and weight DAC), the locked limits of the tap and the equalizer, and the open items |
| crossings/ | the configuration of the crossing runs and the script that writes doc/crossings.rst |
| layout/ | the layout script of each leaf cell, of the assembled tap and of the weight DAC, their shared helpers, the rule script and the picture script |
| tests/ | pytest cases, their ngspice decks and drawn rule cases in tests/cases, and the planted faults in tests/faults |
| doc/ | the datasheet and its generated tables and plots, the design review, the design failures and the records of the data common-mode attempts, the crossing figures and the layout pictures |

## Measurements

Every bench writes one ngspice raw file, and `python3 -m measure.post BENCH` turns it into
figures, printed as `name = number`. signoff runs it as the bench's post script. It exits with
status 1 and prints no figures when the raw file is missing, truncated or garbled, a vector is
missing, or a figure cannot be found or is not finite. Raw files are read with spicelib's RawRead
after a check of the data against the header's point and variable counts, because RawRead alone
accepts an ASCII file cut inside its last number.

| Figure | Definition |
|---|---|
| gain_vv, bw_mhz | smaller magnitude at 10 MHz and smaller -3 dB frequency of the two weight signs, interpolated in log frequency |
| feedthrough_db | 20 log10 of the zero-weight output over the smaller full-weight output, at 300 MHz |
| weight_error_pct | zero-weight output over the +300 mV output at 300 MHz, signed by its in-phase part |
| thd_pct | harmonics 2 to 9 over the fundamental, 16 cycles from 40 ns, Akima resampling onto a uniform grid |
| inl_pct | largest deviation of the signed gain from its least-squares line, over the larger end value of the line |
| eye_mv | smaller vertical opening of the two weights, samples classed by the known PRBS7 bits (x^7 + x^6 + 1, seed all ones) after 0.2 us, over one PRBS7 period |
| pm_deg | 180 deg plus the phase of the return ratio at unit magnitude, from a Tian probe between vcm and vrg |
| settle_us | last time after the 1 us ramp at which a watched node leaves 1% of its final value |
| full_scale_mv, dnl_lsb, inl_lsb | the weight DAC's v(wp) - v(wn): the smaller magnitude of its two ends, and its largest DNL and INL against the line through the ends, one LSB being the span over 62 |
| gain_vv, nonmonotonic_steps (dac) | the tap's signed 10 MHz gain at codes +31 and -31, the smaller magnitude, and the number of the 62 code steps over which the signed gain falls |
| settle_ns (dac_step) | the longest time from a code edge (the drivers' mid-swing) until v(wp) - v(wn) stays within half an LSB of its static value at the new code |
| eye_mv (equalizer) | min over the judged bits sent as 1 minus max over those sent as 0 of the node's differential voltage at the rising edges of ck, the latency of the node against the sent bits taken where they correlate best (`measure/equalizer.py`) |
| decision_errors | the logic's captured decisions, read half a UI after each edge, that differ from the sent bits, judged at exactly one edge after the node's sample |
| settle_us (equalizer_startup) | time from the start of the 1 us supply ramp until the node's common mode stays within 5 mV of its mean over the last 2% of the 6 us record |
| pm_deg (sum_loop) | as the bias loop's, from a Tian probe between the loop amplifier's output vctl and the bleed gates vbl |

The noise row is integrated by ngspice's `.noise` from 10 kHz to 1 GHz; the kit's rppd and rhigh
models were checked to give kT/C thermal noise in `.noise`.

## Open items

`signoff/pending` lists every row and part that is not done, with its reason, and CI prints it.
At this commit those are the data common-mode row at the corners and at the crossings, the weight
DAC's full scale and common mode at two crossings, the summing node's capacitance, the equalizer
rows that the first-cut blocks miss at the corners other than tt (each with its figure), the
layout of the new blocks, which are schematics, and their runs at the crossings.

One test case fails and stays in as a listed miss that does not fail CI (pytest xfail, strict):
`tests/test_model.py::test_link_eye_widens` claims that equalization widens the eye, and on the
350 m link the equalized eye is narrower (684 against 735 ps at 4000 bits), though higher.

The data common mode settles at 0.494 V (ff_hot) to 0.601 V (ss_cold) rather than the 0.70 to
0.80 V of its row. vcm is the triode threshold plus its overdrive, the threshold alone moves
0.15 V over the five corners, and the three attempts recorded in `doc/attempts/` each cost a
binding or project row, so the locked row names them as out of reach. The ways that were estimated are in doc/design_review.rst.

## Gain over the operating range

The gain is set by D = Vov - Vx0 of the bias replica, which a stack of a deep weak-inversion
diode, an rppd RD and one triode unit holds at I RD. The stack is fed from iref through two
stacked diodes and a cascoded copy, so it carries 0.987 to 1.026 times 4 iref at every condition,
and D no longer follows the supply. D still follows the rppd sheet resistance, because iref is a
fixed bench current, and the output common mode does too. `make crossings` runs the tap at the
five corners and seven crossings; doc/crossings.rst holds every figure, misses included, and the
breakdown bench there prints the quantities that set the gain (stack current, D, Vx0, dI/I0,
a_in, a_cas, side current, output common mode).
