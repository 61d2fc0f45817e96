# First-integrator OTA

The `ota` cell is the amplifier of the first integrator. It is a fully differential folded cascode with a pfet input pair, its own bias network fed by one reference current, and continuous-time common-mode feedback. Its input common mode is 0.3 V, which is what lets the charge-transfer switches on the summing node be plain nfets: at 0.3 V an nfet_01v8 with its gate at 1.62 V measures 0.85 to 1.65 kΩ·µm over the five corners in the project's switch tables, where at 0.81 V it measures 166 kΩ·µm at ss and -40 °C (design review DR-6). The cell is drawn by the project's own transistor generator and signed off on its extracted netlist.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | input | Summing nodes of the integrator, at 0.3 V |
| `outp`, `outn` | output | Differential output, common mode 0.81 V |
| `vcm` | input | Output common-mode reference, 0.81 V |
| `ibias` | input | 20 µA into a diode-connected nfet |
| `vdd`, `vss` | supply | 1.62 V and ground |

## Circuit

The pair (`pair`, pfet_01v8 at L = 0.18 µm in the present design) takes its current from a pfet tail and folds it into nfet sinks. nfet cascodes (`ncas`) carry the folded current up to the outputs, and pfet_01v8_lvt cascodes (`pcas`) with pfet current sources sit above them. Three quarters of each upper source (`source_cmfb`) is driven by the common-mode feedback, the rest (`source`) by the bias. The feedback compares each output with `vcm` in two nfet_01v8_lvt pairs. The pair on `vcm` feeds the diode whose gate is `cmfb`, so a high output common mode starves that diode, raises `cmfb` and cuts the trim current. The trim sources mirror that diode at a ratio of 4, so the diode's pole stays above the feedback loop's bandwidth. At a ratio of 31 the loop rang for 20 ns after a common-mode step, and the charge kicks at the phase edges then left a slow differential error in the settling bench (design review O-5).

Every gate voltage comes from `ibias`. The nfet mirrors and the sinks share the reference diode's gate, a pfet diode at the tail's current density sets the pfet mirrors, and each cascode gate comes from a diode of its own type whose width the sizing solves so that the device under the cascode keeps 0.3 V across it at tt.

| Group | Device | W (µm) | L (µm) | Fingers |
|---|---|---|---|---|
| pair | pfet_01v8 | 595.2 | 0.18 | 120 |
| tail | pfet_01v8 | 580 | 0.5 | 116 |
| sink | nfet_01v8 | 332.32 | 1 | 67 |
| ncas | nfet_01v8 | 96.4 | 1 | 20 |
| pcas | pfet_01v8_lvt | 521.85 | 0.35 | 105 |
| source | pfet_01v8 | 38.32 | 0.5 | 8 |
| source_cmfb | pfet_01v8 | 115 | 0.5 | 23 |
| bias_n | nfet_01v8 | 7.02 | 1 | 2 |
| bias_p | pfet_01v8 | 9.36 | 0.5 | 2 |
| bias_ncas | nfet_01v8 | 0.86 | 1 | 1 |
| bias_pcas | pfet_01v8_lvt | 11.58 | 1 | 3 |
| cmfb_tail | nfet_01v8 | 21.55 | 1 | 5 |
| cmfb_pair | nfet_01v8_lvt | 40.95 | 0.35 | 9 |
| cmfb_load | pfet_01v8 | 28.74 | 0.5 | 6 |

The design currents are 619 µA in each half of the pair, 328 µA in each folded branch and 61 µA in each feedback pair, 2.10 mA from the supply with the bias. The search chose the pair at gm/Id 11.5 and put the nfet cascodes at L = 1 µm, which lifts the gain to 538 V/V at ss and 125 °C. Three quarters of each upper source is under the common-mode feedback, because the branch current is the difference of the sinks' and the tail's mirrored currents and those drift apart over corners. The widths are totals over the fingers, as LVS compares them.

## What the loop asks

`ticas size ota` reads the unit capacitor, the loop coefficients, the settling step, the loop's cycle with the largest step and the next stage's load on each output, and the three binding rows with a margin of 10%: a gain of at least 165 V/V, settling in 7.09 ns and 0.0909% left when φ2 opens. The next stage's load is 480 fF, two unit capacitors for the second integrator and 276 fF for the feed-forward branch (see Noise), drawn as 4.70 MIM units in the decks.

The settling bench drives the cycle of the largest step from `design/loop.toml`, code 17 with the Pseudo DWA pointer at 11, with the input moved to -0.0506 V so that the step is the 0.147 V settling step, and its mirror. The selection latches of the logic are open in φ1, so the selection is in place before the φ2 edge (design review DR-23), and a single pole leaves

    exp(-7.51 ns/τ)

of the step when φ2 opens, which meets 0.0909% up to τ = 1.072 ns. At ss and 125 °C, with the high-capacitance MIM, the pair's gate and the summing-node switches, the feedback factor is 0.456 and the load of each half is 2.52 pF, so a single pole would need gm = C/(βτ) of 5.2 mS. The sized pair has 7.1 mS there, at gm/Id 11.5: the switches' kick, their resistance and the allowance below take the rest (see What sets the settling).

Until the selection logic's clocking changed, the loop wrote a worst pair of consecutive codes (14 then 17) under an assumed t_sel of 0.5 ns, the settling bench drove it unrotated, and the OTA was sized for τ = 0.984 ns at 4.82 mW (commit ae0aa85). Sized again on the largest step, the same search gave 4.41 mW (commit c857be9) for the fixed 400 fF of the next stage, drawn as 4 units (409 fF). The measured noise then set the next stage at 480 fF, and the same search gave 4.56 mW (commit 8f9d33c). The search of the present design gives 3.37 mW at the same unit and load (see Sizing).

## What sets the settling

We split the settling bench's time into its parts by running variants of its deck, each changing one thing, at tt and at ss and 125 °C (`python3 doc/settle_breakdown.py` on the design of commit 8f9d33c, with the OTA and the DAC array extracted by `make views` of commit 12fa83c, which has the same design). Besides the settling time and the error left when φ2 opens, the table gives the time constant of the exponential tail, fitted between 2% and 0.02% of the step, and where that exponential starts at the φ2 edge, in percent of the step. The bench's selection is in place before the φ2 edge (design review DR-23), so the bench itself is the variant with t_sel = 0.

| Variant | tt: settling (ns) | tt: window (%) | tt: tail τ (ns) | tt: tail start (%) | ss 125 °C: settling (ns) | ss 125 °C: window (%) | ss 125 °C: tail τ (ns) | ss 125 °C: tail start (%) |
|---|---|---|---|---|---|---|---|---|
| bench (extracted OTA) | 4.983 | 0.0016 | 0.612 | 345 | 6.656 | 0.0375 | 0.849 | 259 |
| schematic OTA | 4.998 | 0.0047 | 0.656 | 210 | 6.658 | 0.0419 | 0.920 | 151 |
| step a tenth | 4.957 | 0.0067 | 0.684 | 140 | 5.975 | 0.0151 | 0.754 | 254 |
| branch 1.25 times the pair half | 5.480 | 0.0070 | 0.691 | 274 | 7.364 | 0.0879 | 1.145 | 74 |
| linear model of the OTA | 4.409 | 0.0013 | 0.533 | 387 | 6.058 | 0.0155 | 0.765 | 275 |
| ideal switches | 4.064 | 0.0021 | 0.552 | 165 | 5.468 | 0.0128 | 0.766 | 135 |
| small signal: linear model, ideal switches, step a tenth | 3.304 | 0.00003 | 0.388 | 497 | 4.697 | 0.0008 | 0.589 | 292 |
| no step, the switches' kick alone | 3.954 | 0.0007 | | largest move 52 | 5.135 | 0.0058 | | largest move 50 |
| no step, ideal switches | 0 | 0.0006 | | 0 | 0 | 0.0007 | | 0 |

The variants other than the first use the schematic OTA. The linear model has the pair's gm, the output resistance, the output and input capacitance and a second pole fitted to the extracted OTA's open-loop gain, unity-gain frequency and phase margin with 2 pF on each output, and holds the output common mode ideally (`ticas/ota/macro.py`). Ideal switches are 1 Ω on and carry no charge of their own. In the runs without a step, the input sits at the code's level, so no net charge moves, and the settling column gives the last exit from the band of the real step.

The switch cell is the largest single part. With no step at all, the real switches move the output by half the step at the φ2 edge and need 5.1 ns to bring it back into the band at ss and 125 °C, and with ideal switches nothing moves. The units that go to refp and those that go to refn move through different devices (a pfet gated by a NAND, an nfet gated by a NOR) at different instants, so the summing node takes a differential kick that only cancels once both groups have arrived. The kick sets the start of the tail at 2.6 to 3.5 times the step, which costs about ln(2.6)·τ, or 0.8 ns at ss and 125 °C, on top of the 6.9 τ of a clean step. Slewing costs 0.68 ns at ss and 125 °C (step a tenth) and nothing at tt. A branch above the pair half is slower, not faster, because its larger sinks and cascodes load the folding node and the outputs, so the folded branch's recovery is not what limits. The small-signal loop alone has τ = 0.59 ns at ss and 125 °C, 69% of the bench's tail; the review's 0.41 ns was measured with other loads and that run was not repeated here.

So the current pays first for the tail's time constant, which is about 70% the small-signal loop and the rest the switches' resistance and the OTA's own nonlinearity, and then for settling out the switches' kick. Two changes would remove the kick: gates of the refp and refn switches that reach them at the same instant (matched delays of the NAND and NOR, or one gate type for both), or a summing-node switch that closes a little after the plates have moved, on a delayed φ2. Neither is drawn yet; both belong to the switch cell's own issue. The sizing's lumped deck now models the kick: its bottom plates move in four groups, the units of each side that go to each reference, each through the switch cell's reference switch scaled by its units and gated 0.1 ns after the φ2 edge.

## Sizing

The first cut comes from gm/Id tables that `ticas.gmid` builds from ngspice sweeps of nfet_01v8, pfet_01v8 and their lvt forms at each corner (cached in `build/gmid/`). The pair is placed at gm/Id = 10 at ss and 125 °C, below the hump that the pfet model shows near 12/V at that corner. The mirrors sit at gm/Id 12 (nfet) and 10 (pfet) at tt, and the cascodes at 12.

Seeded differential evolution (SciPy) then searches each topology's variables: the pair current, the ratio of the branch current to it (folded stage only), the pair and nfet-cascode widths, a scale on the pfet cascodes' width, the width of the sum switch, and the channel lengths of the pair, both cascodes, the pfet sources and the nfet sinks, each from the lengths of the gm/Id tables. A mirror's devices take their diode's length, so the sources, the folded stage's tail and the trim sources go with the pfet bias diode and the feedback load, and the sinks with the nfet reference diode. The first population is the first cut and a Latin hypercube in a box around it (0.4 in the logarithm of a width or current, a fifth of the ratio's range, one length either side); spread over the whole space, the population found two feasible points of the folded stage in 250 trials. Every trial simulates all five corners. Each corner keeps two ngspice processes open for the whole search, one for the gain deck and one for a lumped charge transfer, and a trial only changes parameters with `alterparam` (lengths too, which moves a device to its model bin), so the result does not depend on `--jobs`. A trial that does not settle within the held phase misses both settling rows, and one that ngspice cannot finish misses every row and is counted in the report. The two topologies search side by side.

The schematic now carries each device's source and drain junctions (`ad`, `as`, `pd`, `ps`) as the layout draws them: two-finger units with the drain in the middle column, so a finger has half a 0.28 µm drain column and a whole 0.285 µm source column. For one finger of the pair these are Magic's figures exactly (test in `tests/test_ota_search.py`), and LVS ignores them. The lumped transfer has the two MIM arrays with 4.5% added for the array's wiring, the real top-plate switches, and the bottom plates in four groups, each through its reference switches (see What sets the settling). It runs at reltol 1e-4 with a 20 ps step and holds φ2 for 30 ns, as the bench does.

The lumped deck still leaves out the extracted wiring of the array and the OTA and the switch cell's logic. On the design of commit 8f9d33c the settling bench read the settling time 0.05 to 0.31 ns later than the new lumped deck's own (0.31 ns at ss and 125 °C, 6.656 ns against 6.342 ns, CI run of 12fa83c against `search.Evaluator` on the committed design), so the search times its figures from a φ2 edge 0.35 ns earlier than the real one (`MODEL_ALLOWANCE_NS`, down from the 0.7 ns measured on the first design). Measured again at the design that the search gave, the bench read 6.689 ns at ss and 125 °C where the lumped deck alone read 6.699 ns, so the gap there is −0.01 ns (`signoff sim signoff/ticas.toml settle ota_ac` on this design before its commit, against `design/ota.toml`'s figures less the allowance). At the other corners the gap is −0.54 to +0.48 ns, because the last exit from the band jumps with the underdamped response (a phase margin of 51° to 55° at `ota_ac`'s load), and those corners keep at least 2.3 ns to spare. The allowance stays at 0.35 ns as a guard, which costs current that the bench does not ask for: the search met 7.05 ns at ss and 125 °C with it, and the bench reads 6.69 ns.

A trial's cost is the largest supply power over the corners if every row meets its target and the output common mode is within 50 mV of 0.81 V at every corner, and otherwise a penalty that grows with the shortfalls. `ticas size ota` writes every trial of both topologies to `design/ota_trace.csv`, and for each topology how far the best power fell over the last tenth of its trials. The budget is 800 trials a topology with seed 1; with the two topologies side by side and five corners of each at once, the search took about 19 minutes on eight cores of this machine. The folded stage's best power did not move over its last 80 trials; the telescopic stage's fell 1.3%, so its search had not quite converged. The tests do not rerun the search: they re-evaluate the committed point at every corner against the figures in `design/ota.toml` and replay the first three trials of each topology against the trace. `make size` reruns it whole.

Both topologies were searched at the worst-corner load (DR-12), with the unit of 7 µm, Cs = 3.17 pF and the next stage's 480 fF (`ticas size ota --jobs 5`, 800 trials each, seed 1):

| Topology | Input common mode | Best power: tt / ss 125 °C / ss -40 °C / ff -40 °C / ff 125 °C (mW) | Fall over the last tenth | Excess noise factor (schematic) | Result |
|---|---|---|---|---|---|
| Folded cascode, pfet pair | 0.3 V | 3.20 / 3.37 / 3.16 / 3.08 / 3.30 | 0.0% | 2.91 | met every row, chosen |
| Telescopic, nfet_01v8_lvt pair | 0.95 V | 3.27 / 3.28 / 3.30 / 3.22 / 3.23 | 1.3% | 2.17 | met every row, refused: its noise asks a 6 µm unit |

Two rules came out of the runs before this one. In the first, the telescopic stage won with an exponential tail of 8.7 ns at ss and 125 °C: the lumped deck read 6.92 ns and 0.048% there, and the settling bench 12.5 ns and 0.36%, because a slow part of about 1% of the step that had not settled by the end of the held phase in the bench. The tail's time constant, fitted between 2% and 0.02% of the step, is therefore a row of the search with the window's target τ of 1.072 ns. Then, sized again, the telescopic stage won at 3.30 mW, but its noise was so much lower than the folded stage's (excess factor 1.6 to 1.9 against 2.4 to 3.0) that `ticas size unitcap` gave a 6 µm unit, at which the folded stage won (2.63 mW against 2.64 mW, runs of this tree not committed) and asked a 6.5 µm unit again. So the sizing now runs the noise deck on each topology's best schematic at every corner and keeps only a topology whose largest excess factor gives the unit it was sized for. Moving the unit is the thermal trade's decision, which those runs show is worth about 0.7 mW.

The telescopic stage needs about 1 V at its input to keep its tail in saturation at ss and -40 °C, where only a pfet_01v8_lvt switch conducts, so its sum and reset switches are 496 µm and 1114 µm wide. With the lengths of its cascodes searched it met the gain row at every corner (188 V/V at ss and 125 °C), which the first search with fixed lengths had missed. The stretch row `ota_power` (1.5 mW) is missed by both; it gates nothing.

At ss and 125 °C the sizing's hand figures and ngspice agree within 10%, which a test holds:

| Quantity | Hand | ngspice (gain deck) |
|---|---|---|
| gm of one half of the pair | 7.14 mS (gm/Id 11.5 from the table at the design current density) | 7.15 mS |
| Drain current of one half | 619 µA (the mirror ratio) | 584 µA |
| Supply power | 3.40 mW (2.10 mA × 1.62 V) | 3.37 mW |

## Switches

The switch cell (`cells/switches.spice`, written by `ticas netlist switches` from `design/ota.toml`) is sized here for settling only. Each switch's resistance comes from the switch tables of `ticas.gmid` over its signal range at every corner, and its time constant with the capacitance it moves must stay inside a budget:

| Switch | Device | W (µm) | Worst R·C | Where | Budget |
|---|---|---|---|---|---|
| Input (bottom plate to vin, φ1) | transmission gate, nfet_01v8_lvt and pfet_01v8_lvt | 62 each | 0.042 ns | ss -40 °C, 0.89 V | 0.05 ns |
| Reference to refp (1.31 V) | pfet_01v8 | 24.5 | 0.042 ns | ss -40 °C | 0.05 ns |
| Reference to refn (0.31 V) | nfet_01v8 | 5 | 0.039 ns | ss 125 °C | 0.05 ns |
| Top plate to 0.3 V (φ1e) | nfet_01v8 | 78 | 0.083 ns | ss 125 °C, 0.35 V | 0.1 ns |
| Top plate to the OTA input (φ2) | nfet_01v8 | 87 | 0.037 ns | ss 125 °C, 0.35 V | 0.1 ns |

At 0.3 V the summing-node switches are worst at 125 °C, not at -40 °C. The input switches' linearity, the sampling bench and the layout of the cell come in their own issue.

## Noise

What the first integrator keeps from a cycle is the charge on Cint when φ2 opens. `ticas noise` measures its noise on the extracted OTA at every corner and writes `design/noise.toml`, and `mc` and `loop_tone` measure it again for the corner and mismatch sample at hand (`ticas/ota/noise.py`), in a second ngspice run beside the one of the weights and the gain. In one deck with the weights it doubled the time of each of their AC runs, whose operating point then also solved the noise network's OTA: an `mc` sample took 14 s to 29 s in the CI run of commit 8f9d33c, and 8 s to 12 s with the two runs apart in the CI run of commit 12fa83c, whose spec step took 1780 s against 2482 s.

The φ2 deck holds the extracted OTA, Cs of each side as 31 MIM units with 4.5% added for the array's wiring, Cint of 31 units, the next stage's 480 fF, the reference switches' resistance (the larger of the two, 31 units in parallel) and the summing-node switch at 0.3 V, both from the switch tables at the corner, and the switches' capacitance on the bottom plates and the summing node. A noiseless 1e12 Ω path (ngspice's `noisy=0`) sets the floating summing nodes at 0.3 V and closes the OTA's DC loop. ngspice's noise analysis takes the voltage across both Cint, so the noise of the charge they keep, which by charge conservation at the summing node is (Cs + Cin) times the summing node's own (design review DR-18), and we refer it to the input by Cint/Cs. Its in-band share is 1/OSR of the whole, because it is sampled when φ2 opens and folds over the first Nyquist band, except for the flicker noise inside the band (7.8 kHz, the lowest bin that the SNDR counts, to 2 MHz), which is slow and is counted whole. The φ1 deck is Cs of each side through the input and top-plate switches, which reads kT/Cs. Both run from 7.8 kHz to 1 THz at 20 points a decade. The OTA rolls φ2 off below 1 GHz, but φ1 has only the switches and Cs, with a corner near 2 GHz. Doubling the upper limit moved the φ2 noise by 0.11% to 0.17% and the φ1 noise by 0.06% to 0.14% (`design/noise.toml`), and the measurement refuses a run in which either moves by more than 1%.

The excess factor is the whole in-band noise over 4kT/(Cs·OSR), twice the differential φ1 part. In-band powers in µV², input-referred and differential, from `ticas noise` on the OTA that `make views` extracted from the committed `design/ota.toml`:

| Corner | φ1 kT/C | φ2 switches | φ2 OTA thermal | OTA flicker | `noise_uv` (µV) | `excess` |
|---|---|---|---|---|---|---|
| tt, 27 °C | 156 | 20 | 507 | 181 | 29.4 | 2.77 |
| ss, 125 °C | 181 | 26 | 623 | 211 | 32.3 | 2.88 |
| ss, -40 °C | 106 | 16 | 318 | 152 | 24.3 | 2.80 |
| ff, -40 °C | 140 | 17 | 436 | 157 | 27.4 | 2.68 |
| ff, 125 °C | 239 | 32 | 835 | 224 | 36.5 | 2.78 |

These are the present design's, from `ticas noise` before its commit. The design of 8f9d33c read 29.8 µV and 2.85 at tt and 2.73 to 2.98 over the corners. The rest of this section was worked out on that design.

The OTA's thermal noise is 1.6 to 1.8 times the kT/C of both phases together, and most of it is the sinks'. At tt the nfet_01v8 devices on the reference diode's gate (the sinks, with the feedback tails and the bias mirror) give 56% of the φ2 noise and 67% of the in-band flicker, the input pair 17% of the φ2 noise. In the kit's model each sink has 0.24 V across it (its vdsat is 0.14 V) and a channel noise of 2.1 times 4kT·gm, where the pair's is 0.91 times, and its gm is 1.5 times the pair's (one-device noise runs at the bias that the OTA's operating point gives, `tests/test_noise.py`). The sizing sees the noise only through the unit it asks (see Sizing). The telescopic stage, which has no sinks, read 1.6 to 1.9 at 7 µm, which would allow a 6 µm unit; that is the thermal trade's choice.

Three checks hold the method. With a noiseless amplifier of gain 1e5 and resistive switches in its place, a deck without the kit reads an excess factor of 0.9999, and its φ1 part is kT/Cs by hand within 1%. At tt on the schematic OTA a single-pole hand estimate of the OTA's thermal share, from the drain noise of the pair, the sinks and both upper sources at their bias, referred by the pair's gm, over β·gm/(4C) and referred by (1 - β)·Cint/Cs, gives 672 µV² against the deck's 558 µV² (the test holds 30%). The parser refuses a run that is missing, printed twice or garbled, a devices' total that does not add to the printed total, and a factor under 1 by more than the tails past the limits can explain.

`ticas size unitcap` takes the largest measured factor (2.88 at ss and 125 °C on the present design) in place of the 1.5 that `design/modulator.toml` assumed. At the starting thermal target of 88 dB it asked for a 10 µm unit (Cs 6.39 pF), for which `ticas size ota` stopped: the telescopic stage's reset switch needed 2227 µm at ss and -40 °C for its 0.1 ns, over the cap of 2000 µm. The target is therefore 85 dB until the thermal-budget trade chooses it; the 7 µm unit meets it with the measured factor (85.1 dB).

The next stage is the second integrator's sampling capacitor and the feed-forward branch on x1. The second integrator's kT/C reaches the input through the first integrator's gain, divided by a1/(1 - 1/z), so its in-band share is 2(π/OSR - sin(π/OSR))/π = 8.0e-4 of its power. `ticas size loop` holds it to a tenth of the first integrator's own noise at the smallest measured factor (2.68 at ff and -40 °C on the present design), which asks for 151 fF and takes two units (204 fF). The feed-forward branch is f1/(f0 + f1 + f2 + f3) of a passive adder of three times the flash's input, which is assumed at 150 fF until the quantizer is designed: 276 fF. The load of 480 fF is 17% over the 409 fF that the OTA was sized for, so the OTA was sized again on it, drawn, extracted and measured again; the measured factors keep the unit at 7 µm and the second integrator at two units.

## Layout

![OTA layout](ota.png)

`ticas draw ota` draws the cell from `design/ota.toml` and the wiring table that the schematic writer also reads, so a change of sizes (the halved-pair fault, say) moves the schematic and the layout together. The picture comes from `build/gds/ota.gds` through `doc/layout_picture.py`. The cell is 105.2 µm wide and 259.9 µm tall (27,332 µm², the bounding box of the GDS that `make views` drew for commit c857be9); the first sizing's cell was 99.8 µm by 281 µm.

Every transistor is drawn by the project's generator (`ticas/layout/mos.py`) from the kit's layers. A unit is an island of diffusion with two fingers, source, drain and source, contacted on every column, with the two gates joined by a poly strap below the diffusion and contacted there under npc. Gates go down to met2 tracks under the row and sources and drains go up on met1 to met2 tracks over it. A tie stripe of tap, li1, met1 and met2 runs between rows, and stripes and two tap columns close a ring around each group. Each device kind is also drawn alone at two sizes (`ticas draw devices`), and `signoff run` holds these eight cells to drc and lvs beside the blocks.

Devices of one model and length share a ring, and the seven rings are stacked from the bottom (rows and sizes as drawn for the first sizing, commit ae0aa85; the present rings hold the same devices, and their sizes were not read again):

| Ring | Devices | Rows | Size (µm) |
|---|---|---|---|
| nfet_01v8, L = 1 | sinks, feedback tails, bias mirror and cascode-bias diode | 8 | 53.3 × 77.0 |
| nfet_01v8, L = 0.5 | nfet cascodes | 2 | 22.8 × 19.8 |
| nfet_01v8_lvt, L = 0.35 | feedback pairs | 2 | 27.0 × 23.5 |
| pfet_01v8_lvt, L = 0.35 | pfet cascodes | 4 | 56.1 × 40.0 |
| pfet_01v8, L = 0.5 | tail, sources, feedback loads, pfet bias | 6 | 58.0 × 63.4 |
| pfet_01v8, L = 0.18 | input pair | 2 | 69.6 × 20.5 |
| pfet_01v8_lvt, L = 1 | pfet cascode-bias diode | 4 | 9.6 × 27.3 |

The pfet rings share one n-well. Inside a ring the units sit on a grid that is point symmetric for every device and mirror symmetric about the vertical axis with each device exchanged for its partner (`pair_p` for `pair_n`, `sink_n` for `sink_p`, `cm_ref1` for `cm_ref2`, and so on). So the input pair and every mirror in the ring are common centroid on the axis, and the two halves of the differential path are mirror images; `tests/test_ota_layout.py` checks both on the drawn units. Bias devices without a partner stand as one-finger units in a centre column, in pairs of rows about the middle, so the reference diode shares its centroid with the sinks and tails it sets. Every row ends in a dummy unit on each side, tied off to the ring's supply.

To fill the symmetric grid the drawn finger counts differ a little from the schematic's. On the first sizing (commit ae0aa85) the pair had 88 fingers of 5.005 µm against 89 of 4.95 µm, the pfet cascodes 108 against 107, the nfet cascodes 16 against 15, the feedback pairs 12 against 13, the tail 160 against 159; these counts were not read again on the present sizing. LVS compares the total widths, which signoff's lvs matched in the CI run of c857be9.

Tracks leave each ring on met2 for met3 trunks in both margins. A net of the n side (`inp`, `foldn`, `outn`, `highn`, `cmt2`) has its trunk on the left and its partner the mirrored trunk on the right, and nets without a partner have both. The lower half of each ring takes the upper half's track order with partners exchanged, so `inp` and `inn` (and `outp` and `outn`) run the same lengths beside the same neighbours. In the extraction that `make views` wrote for the first sizing (commit ae0aa85), read with `ticas.layout.parasitics`, `inp` carried 59.0 fF of wiring and `inn` 58.9 fF: 22.7 fF to vdd, 17.4 fF between the two, 9.6 fF to its own folding node and 7.8 fF to the tail. That is the wiring's share of the summing-node capacitance that enters β; the pair's gate capacitance comes on top. Each output carried 216 fF of wiring (76 fF of it to the cascode source beside it) and each folding node 338 fF.

The implant enclosure of diffusion and tap (nsd.5a and psd.5a, and nsd.5b and psd.5b, 0.125 µm) is not flagged by the DRC that sign-off runs. The project's own check (`ticas check implant`, KLayout) covers it on the OTA, the DAC array and the single devices in `make test`. That rule is covered by this check alone and not by sign-off.

### Extracted netlist

Magic writes each drawn finger as an instance of its own (968 on the design of 8f9d33c, dummies included, 1122 on the first), which made the settling bench about three times slower than on the schematic. `make views` therefore runs `signoff extract` on the cell and joins the fingers that share all four nets, their size and their junction areas into one instance with `m` (`ticas merge`), which leaves 73 instances and every capacitor as Magic wrote it. Fingers are joined only inside their own subcircuit (design review C-2). The joined instance also sets the kit's `mult` to the same count, because the kit scales a device's mismatch with `mult` and not with `m`: over twelve mismatch seeds the current of three joined fingers spread 1.00 times as much as that of the three fingers drawn, and 1.74 times as much with `m` alone (`tests/test_parasitics.py`). signoff signs off on that netlist (`extracted` in `signoff/ticas.toml`) after matching it with the schematic. The join is exact. On the first sizing (commit ae0aa85), at tt `ota_ac`'s deck, run in ngspice outside sign-off on both netlists, printed the same power, gain, unity-gain frequency and phase margin to seven digits (4.569108 mW, 492.2255 V/V, 488.5525 MHz, 61.7567°), and the settling bench's pair step gave the same settling time within 0.5 ps and window error within 0.0001% at tt, ss 125 °C, ff -40 °C and ff 125 °C (a signoff run of this tree without the join, stopped after the pair's runs, against one with it).

The cell is extracted with capacitance only. In `signoff run` and `signoff extract` runs of this tree's first layout with `parasitics = "rc"`, Magic's resistance extraction gave 75,627 resistors, 61,425 of them on vdd where the n-well and the tie contacts are meshed, and ngspice had not finished `ota_ac`'s operating point at tt after six minutes. With the tie contacts thinned to one every 2 µm it still gave 31,441. A reduced copy of that netlist (resistors under 1 Ω shorted, over 1 MΩ opened), run with `ota_ac`'s deck in ngspice outside sign-off, took 3 min at tt and read 410 V/V, 451 MHz and 58.2°; that reduction is ours and crude, so those figures are not signed off. For the DAC array the resistance changes no weight by as much as 0.001 fF (`doc/dac_array.md`).

### Resistance

The 17% is explained by a resistance extraction of the layout of commit 12fa83c (the design of 8f9d33c), run with Magic outside sign-off at tt in two forms: every resistance Magic extracts (36,019 resistors, which converged in `ota_ac` this time), and metal only, with a scratch copy of the kit's tech file that sets the diffusion and its contacts to 1 mΩ. `ota_ac`'s deck read 476.3 V/V on the capacitance-only netlist, 365.3 V/V (−23.3%) with every resistance and 424.2 V/V (−10.9%) with metal only. The difference between the two, about 14 points, is how Magic models the contacts: the kit's transistor models already carry each finger's source and drain resistance (`rsh·nrs`), and Magic adds a licon resistor at each step down a contact column while tying the finger's terminal to one end of it. That part does not exist in silicon and must stay out of the sizing's deck. The n-well moved the gain by 0.5%, and the crude reduction of the first layout read 2.8% higher than the whole network, so most of the first layout's 17% was the contact model as well.

The metal's share is real and comes from DC, not from series resistance in the signal path. The branch currents through the 0.3 µm met2 tracks and 0.4 µm met3 trunks shift the drains of the pfet sources and the sinks by a few millivolts, and those devices sit only 76 to 105 mV above their saturation voltage at tt, so their output resistance falls steeply. With one net group resistive at a time, the `high` nets cost 4.6% to 5.7% of the gain and the folding nodes 2.8% to 3.1%; no other group reaches 2%. In a closed-loop small step of the restricted netlists at tt (Cs = Cint = 3.17 pF, next stage 480 fF), the folding nodes' 26 Ω trunk moved the tail's τ by −2.6% (0.4342 ns against 0.4459 ns) and the 0.1% settling by −1.0%, the outputs by −0.5% and the tail by +0.46%; the whole metal network gave −2.5% on τ. So the resistances that DR-19 asks for in the sizing's deck are the metal of the sources' drains and of the folding nodes, and both make the gain lower and τ slightly shorter. `doc/ota_contacts.py` counts the contacts and squares of each device group from the drawn cell and the kit's sheet figures. `python3 doc/rc/ota_rc.py` repeats the extraction on the present layout (see Figures).

## Benches

`ota_ac` (`benches/ota_ac.sp`, written by `ticas bench ota_ac`) closes the OTA's differential DC loop through 1e12 Ω into 1 F and reads the open-loop gain at 100 Hz, with the common-mode feedback working and the inputs at 0.3 V (DR-7). The gain is the in-phase part of the differential output over the stimulus, so an OTA of the wrong sense reads negative and fails the row (design review C-4). It prints `gain_vv`, `power_mw` (all the supply current, the reference current included), the unity-gain frequency and the phase margin, with 2.36 pF on each output. The same circuit gives the OTA gain to `mc` and `loop_tone`, in the run that measures the weights of the corner and mismatch sample, and the same run measures the integrator's noise (see Noise). A 5 mV offset source at the input moves that gain by less than 5% (a test).

`settle` (`benches/settle.py`) is the charge-transfer circuit: the extracted DAC array, the switch cell's schematic, the extracted OTA, Cint of 31 units and the next stage's 480 fF as MIM capacitors, and clocks with 0.3 ns between the phases and φ1e falling 0.2 ns before φ1. The selection logic's latches are open in φ1 and hold `sel` through φ2, so the switch cell's `sel` inputs hold the new code's selection from before the φ2 edge, and every bottom plate moves from the input to its reference at that edge (design review DR-23). The stimulus is the loop's cycle of the largest step, code 17 from the Pseudo DWA pointer 11, so units 11 to 27 go to refp, with the input moved so that the step is the 0.147 V settling step. Its mirror negates the input and sends every unit to the other reference, which is code 14 from the pointer 28, where the step's run ends (units 28 to 30 and 0 to 10). The selection is rotated as the reference model rotates it (`selection.rotate`), and a test holds both signs' selections equal to the model's for a run inside the array, one that wraps past unit 30, one from pointer 31 and the committed step; a copy of the bench without the rotation fails it. One ngspice process runs the two transients, each with φ2 held for 30 ns. The circuit is the same as drawn until φ2 starts to fall 7.51 ns after its edge, so the held run gives both the error left when φ2 opens and the settled value; in the six-core signoff run of 6451743, which still ran the drawn transients as well, both gave the same figures to 0.00001% of the step at every corner and sign, and a test holds every clock of the two runs equal up to that instant. Reading a 60 ns run at 30 ns rather than at its end moved the settling time by at most 0.0049 ns and the error left when φ2 opens by at most 0.00082% of the step, at every corner and sign (`tests/cases/make_settle_hold.py` on the committed design, with the schematic cells). A test holds the two reads within 0.005 ns and 0.001% of each other and fails once the deck changes, so the run must then be repeated. The transients run at reltol 1e-6, vntol 0.1 µV, chgtol 1e-16 and a 10 ps maximum step (DR-8), and `ticas.settling` measures them. The bench prints both signs with their code and pointer and the worse of each figure. The run starts from the operating point of φ1 with the plates sampled, and φ2 rises 0.6 ns in.

Until the latches opened in φ1 the bench first ran the logic's schematic at the corner and replayed its `sel` edges, 0.23 to 0.37 ns after the φ2 edge, from the previous code's selection to the new one's, both unrotated (CI run of 6e9a13d). The fourth round of the design review (its DR-23) reports that the same bench with the logic's real rotated selections reads 6.69 ns and 0.0315% at ss and 125 °C on that OTA, against the 6.41 ns and 0.0223% of the CI run; that run of the review's was not repeated here. `signoff sim signoff/ticas.toml settle --corner ss_hot` on the committed design before the commit took 78 s on two cores beside other runs and read 6.675 ns and 0.0384%, the mirror the worse sign.

A single pole of 1 ns stepped at the φ2 edge, read through the bench's own measurement, gives the window formula exp(-7.51 ns/τ) within 2% in both signs and τ·ln(1000) for the settling time (`tests/test_settle_bench.py`).

Two things in the bench are there for cost and correctness:

- ngspice's device bypass is on. It skips a transistor whose terminals did not move, which most of the switch cell's 810 are once φ2 has risen. A test runs the drawn transfer with and without it and finds the output within a fiftieth of the band over the last 2.5 ns of φ2.
- The supply node of the decks is called `supply`. signoff's header defines `.param vdd`, and with a node of the same name ngspice (in the kit's `hsa` mode) left the switch cell's logic outputs at about 1.1 V at ss and -40 °C, which reversed the code's effect and turned a 0.15 V step into 0.10 V. A test checks the logic levels of the settling deck at that corner.

## Figures

These come from `signoff sim signoff/ticas.toml settle ota_ac` and `signoff run signoff/ticas.toml --only faults` on this design in the working tree before its commit, on eight cores, with the OTA on its extracted netlist, the DAC array extracted and the switches on their schematic. `ota_gain` and `ota_power` are judged on the extracted OTA. The settling rows stay open until the switch cell is drawn, and their `/schematic` items hold the extracted OTA and array with the switches' schematic. The faulty copy is the `halved_input_pair` fault's, drawn and extracted. The CI run of the commit repeats them (its closing note gives the figures).

| Corner | `ota_gain` (V/V) | Unity gain (MHz) | Phase margin | `ota_power` (mW) | `settling` (ns) | `settling_window` (%) | Half pair: `settling` (ns) | Half pair: `settling_window` (%) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 °C | 752 | 362 | 52.6° | 3.21 | 4.50 | 0.0031 | 5.46 | 0.0025 |
| ss, 125 °C | 538 | 303 | 53.9° | 3.36 | 6.69 | 0.032 | 7.56 | 0.106 |
| ss, -40 °C | 747 | 422 | 51.5° | 3.16 | 4.80 | 0.013 | 5.61 | 0.0097 |
| ff, -40 °C | 895 | 425 | 51.4° | 3.08 | 3.99 | 0.0022 | 3.76 | 0.0023 |
| ff, 125 °C | 618 | 303 | 55.0° | 3.31 | 4.82 | 0.0038 | 5.71 | 0.0048 |

Limits: `ota_gain` at least 150 V/V, `settling` at most 7.8 ns, `settling_window` at most 0.1%, `ota_power` at most 1.5 mW (stretch, missed at every corner). Against the limits the worst corner keeps a factor of 3.6 on the gain, 14% on the settling time and a factor of 3.2 on the window. The settling figures are the worse of the step (code 17 from pointer 11) and its mirror (code 14 from pointer 28). The unity-gain frequency and phase margin are those of `ota_ac` with 2.36 pF on each output. The schematic's figures were not run for this sizing.

The design spends 3.08 to 3.36 mW, 26% less than the 4.17 to 4.55 mW of the design of commit 8f9d33c (CI run of 12fa83c), and misses the 2.5 mW that its issue aimed for. Its search met 7.05 ns at ss and 125 °C with the 0.35 ns allowance, where the bench reads 6.69 ns. The same search with a 6 µm unit reached 2.63 mW (see Sizing), so the rest of the way is the thermal trade's and the switches' kick's.

With a resistance extraction of this layout (`python3 doc/rc/ota_rc.py`, run before the commit at tt and ss 125 °C), every resistance that Magic extracts took the gain from 752 to 709 V/V at tt and from 538 to 481 V/V at ss and 125 °C, and the metal alone to 716 and 492 V/V. In its closed-loop small step at ss and 125 °C the metal shortened the fitted τ by 4.7% but raised the overshoot from 0.069% to 0.108% of the step, past the 0.1% band, so the 0.1% settling time of that small step grew from 3.87 ns to 4.77 ns. The settling bench was not run on an rc netlist. Per net group, metal only: the `high` nets cost 2.0% (tt) and 4.2% (ss 125 °C) of the gain; the folding nodes moved τ by −3.0% and −4.4%, the outputs by −1.2% and −2.0%, and at ss 125 °C the tail and the rails by +1.3% and +1.2%. The method's own spread on τ is about ±0.5 point, as large as the 0.5% that DR-19 sets, and metal resistance is not raised at 125 °C because neither the kit nor Magic's tech file gives it a temperature coefficient. None of these resistances is in the search's deck yet (design review DR-19).

The loop benches of this design (`mc`, `loop_tone`) were not run before its commit. On the design of 8f9d33c (CI run of 12fa83c) they read `tone_margin` 12.15 dB (ss -40 °C) to 14.02 dB and `sndr_yield` 1, with peak SNDRs of 84.75 dB to 85.37 dB over the 40 samples.

On the first sizing the extracted OTA kept its gain and power within 1% of the schematic's, but its unity-gain frequency was 13% to 15% lower and its phase margin 7° to 9° lower at every corner (CI run of 6451743). Both come from capacitance that the schematic does not carry. At tt, `ota_ac`'s deck run in ngspice outside sign-off on that extracted netlist with its wiring capacitors removed read 547 MHz and 67.2°, and with its source and drain junctions removed 507 MHz and 63.5°. So the wiring took about 10% of the unity-gain frequency and the junctions about 3%; the kit's device wrappers default `ad`, `as`, `pd` and `ps` to 0 and the schematic writer gives none (design review O-6).

## Halved input pair

`tests/faults/halved_input_pair.patch` halves the pair's width and fingers in `design/ota.toml` at the same bias (297.6 µm in 60 fingers against 595.2 µm in 120), and `make views` writes the faulty schematic, draws the faulty layout and extracts it. The sizing report (`[halved]` in `design/ota.toml`) gives the faulty pair's gain, settling, window error and tail time constant at every corner from the search's decks. The row it moves most is `settling_window` (1.15 times its bound at ss and 125 °C with the allowance, against 0.98 for `settling` and 0.29 for `ota_gain`), so the fault entry names `spec:settling_window/schematic`.

In the run of the Figures the faulty copy was caught by `settling_window` at ss and 125 °C: it settled in 7.56 ns and left 0.106% when φ2 opened, 6% past the bound, where the design leaves 0.032%. At the other corners it passed, and at ff and -40 °C it settled sooner than the design (3.76 ns against 3.99 ns), because its lower gm damps the ringing of the last exit. The margin of the catch is thin: a design with more settling margin than its 10% would not be caught by this row, and the design is not weakened to keep the catch (design review DR-22).

## Time

The CI run of 12fa83c took 2282 s on two cores: install 7 s, pytest 252 s (787 passed and one expected failure), views 10 s, and signoff 2013 s, of which the spec check took 1780 s and the faults 231 s. There `settle` ran its two held transients of the extracted OTA's 73 instances, the switch cell's 810 transistors and 100 MIM units at a 10 ps step, with no run of the logic, and an `mc` sample took 8 s to 12 s. Without the join of the fingers the same transients ran about three times longer (first sizing). The earlier history of the time is in the CI runs of c857be9 (2893 s), 6451743 (3048 s, with four transients a corner) and 6e9a13d.
