# Behavioural loop

The behavioural loop is a numpy model of the whole modulator, run cycle by cycle. It takes the DAC array's extracted weights and the first-integrator OTA's gain, and it gives the two modulator rows of the specification: the peak SNDR of every Monte Carlo sample (`sndr_yield`) and the tone margin of Pseudo DWA over DWA (`tone_margin`). It also designs the loop filter and writes the numbers that the OTA sizing and the settling bench need to `design/loop.toml`.

## Loop filter

`ticas size loop` reads `design/modulator.toml` and writes `design/loop.toml`. The NTF is 3rd order with one zero at DC and a pair at the band edge, exp(±jπ/16). Its poles come from pydsm's `synthesizeNTF` for an out-of-band gain of 3.0, which puts them at 0.3531 and 0.3255 ± j0.4414.

The loop filter is a chain of three integrators with feed-forward to the quantizer and input feed-forward (f0 = 1), so the STF is 1 and the integrators carry only shaped quantization noise and DAC error. Integrators 1 and 2 delay. Integrator 3 takes the new output of integrator 2, so the resonator loop through g puts the band-edge zeros on the unit circle. The first integrator integrates a1 (u - v), and the quantizer sees f1 x1 + f2 x2 + f3 x3 + u.

| Coefficient | Value | Meaning |
|---|---|---|
| a1 | 1.0 | Cs/Cint of the first integrator |
| a2 | 6.187 | gain of integrator 2 |
| a3 | 0.8311 | gain of integrator 3 |
| g | 0.04624 | resonator feedback from integrator 3 to integrator 2 |
| f1, f2, f3 | 1.957, 0.1719, 0.06712 | feed-forward to the quantizer |
| f0 | 1.0 | input feed-forward |

We keep a1 = 1, so Cint = Cs and the feedback factor of the OTA stays near 0.5. The swings are taken at the ideal loop's peak-SNDR input (-0.5 dBFS, found with 0.25 dB steps), and integrators 2 and 3 are scaled to 0.4 V differential peak there. The first integrator swings only 0.086 V with a1 = 1, because the input feed-forward leaves it nothing but shaped noise.

| Figure in `design/loop.toml` | Value |
|---|---|
| Ideal peak SNDR (simulated, 32768 points) | 89.1 dB at -0.5 dBFS |
| Closed-form SQNR at the same input | 89.2 dB |
| Swing of integrators 1, 2, 3 | 0.086 V, 0.400 V, 0.400 V |
| Largest first-integrator step | 0.123 V |
| Settling bench step (largest plus 20%) | 0.147 V |
| Cycle of the largest step | cycle 11273, input -0.026 V, code 17, Pseudo DWA pointer 11 |

`ticas size loop` also writes the next stage's load on x1 (`[next_stage]`): the second integrator's sampling capacitor, held to a tenth of the first integrator's measured noise and drawn from whole unit capacitors, and the feed-forward branch of a passive adder ahead of the flash, whose input is assumed until the quantizer is designed. For the committed design that is 2 units (204 fF) and 276 fF, 480 fF in all; the OTA's datasheet gives the arithmetic.

The settling bench's stimulus is the cycle of the largest step: its input sample, its code and the pointer that the Pseudo DWA reference model holds at that cycle, run on the loop's codes from the first cycle (`[largest_step]` of `design/loop.toml`). The selection latch is open in φ1, so the DAC holds the new code's selection before the φ2 edge and the previous code does not enter the transfer (design review DR-23). The worst pair of consecutive codes that the loop used to write under an assumed t_sel of 0.5 ns is gone with it.

## Model

Every cycle the quantizer rounds the feed-forward sum to one of 32 codes, the element selection turns the code into a DAC output from the unit weights, and the three integrators update. The model runs many loops at once (amplitudes, mismatch draws and schemes), and its time goes almost entirely into numpy's per-call cost, so the cycle loop is kept to about a dozen calls.

| Part | Model |
|---|---|
| DAC | 31 elements, each the P and N unit of one `sel` bit together, weights from the extraction normalized to their mean |
| OTA gain | Integrator i with inputs of k times Cint has the pole (1 + 1/A)/(1 + (1 + k)/A) and loses 1/(1 + (1 + k)/A) on its inputs. All three integrators use the first OTA's gain. |
| Thermal noise | White noise of the in-band power that the bench measures for the first integrator at its corner and sample (the OTA's datasheet, Noise), on the input of the first integrator only. Each loop draws from its own seeded stream, so its result does not depend on the loops it runs with, and in the tone bench a draw sees the same noise under DWA and Pseudo DWA. |
| Quantizer | ideal, 32 levels, thresholds halfway between the DAC levels |

Both benches take the gain and the noise from the extracted OTA at the corner and mismatch sample: the gain in the same ngspice run as the weights, the noise in a second run of the same netlist (see the OTA's datasheet). The figures below were made when they still used the specification's floor of 150 V/V and kT/C noise with an assumed excess factor of 1.5. With the measured gain, the CI run of the commit that added the OTA gave `tone_margin` of 10.96 dB (ss -40 °C) to 13.40 dB (tt) and peak SNDRs of 86.2 dB to 87.0 dB, with OTA gains of 428 V/V to 588 V/V over the 40 samples.

The element selection schemes are no shaping, DWA, Pseudo DWA with any n_inv, P-DWA, Bi-DWA, ideal RnDWA and IDWA (see `doc/study_pdwa.md`). `selection.pseudo_dwa_reference` is the reference model that the selection logic will be checked against. Cycle 0 is the first φ1 after reset, the pointer starts at 0 and is held in one's complement modulo 31, and on cycles 8, 136, 264 and so on the LSB of the code is inverted for the pointer update only. The selection of a cycle is elements ptr to ptr + y - 1 (mod 31).

## Benches

The `mc` bench runs once for each of the 40 mismatch samples. In the ngspice run of the weights it also measures the OTA's gain, in a second ngspice run the integrator's in-band noise, and then it runs the loop with Pseudo DWA, that sample's weights, the measured gain and white noise of the measured power at -6 dBFS to 0 dBFS in 0.25 dB steps. It prints `peak_sndr_db`, `peak_dbfs`, `peak_ok`, `ota_gain_vv`, `noise_uv` and `excess`. `peak_ok` is 1 when the peak reaches `peak_sndr_floor_db` (80 dB), which the bench takes from the specification's variables on its command line.

The `loop_tone` bench runs once for each corner. It multiplies the corner's extracted weights by eight fixed draws of 0.5% and runs DWA and Pseudo DWA for 131072 points at -60 dBFS to -4 dBFS in 2 dB steps and -3.75 dBFS to 0 dBFS in 0.25 dB steps. At each amplitude the eight power spectra are averaged and the largest in-band bin is the tone. The sweep ends at the peak of Pseudo DWA's mean SNDR in the same run, and the margin is DWA's largest tone less Pseudo DWA's over the kept points. It prints `margin_db`, both tones with their amplitudes and `top_dbfs`.

Two of the bench's conditions differ from the plan, and both are in the design review table (L-1 and L-2).

- The plan left noise out, as the reference paper did. Without noise the loop with its input exactly at fs/2048 falls into a periodic orbit, so its quantization error lies in lines at the input's harmonics, and the margin measures the orbit as much as the DAC. In the study's 100 runs without noise an ideal DAC reaches -97.5 dBFS in band, as high as DWA's largest tone (-97.0 dBFS), and with the kT/C noise it stays at -113.6 dBFS or below (`doc/study_pdwa.md`, Figure 4).
- The plan ends the sweep at "the peak". The ideal loop peaks at -0.5 dBFS, but the loop with 0.5% draws and a gain of 150 already overloads there. In the `loop_tone` log of the CI run below (tt), Pseudo DWA's mean SNDR is 85.5 dB at -0.75 dBFS and 84.7 dB at -0.5 dBFS, and its largest bin jumps from -115.2 dBFS to -105.7 dBFS, as DWA's does from -111.7 dBFS to -98.5 dBFS. That is the loop overloading, not a line of the DAC. We end the sweep at the peak of the loop under test, which was -0.75 dBFS at every corner.

The table below gives the margin at tt under each reading, for the committed loop and for one with an out-of-band gain of 3.5. It was made by `python3 doc/tone_conditions.py` on the extracted array and OTA of commit 8f9d33c, with the OTA's gain and the integrator's noise measured at tt (29.8 µV in band). With the measured gain of about 480 V/V both readings pass with and without the noise, and the sweep taken to the ideal loop's peak costs about 3 dB. When the script of commit f10b9ec ran there, with the gain floor of 150 V/V that the benches then used and kT/C noise with an assumed excess factor of 1.5, the noise moved the margin by 4 dB or more, and without it the margin was 5.0 dB to 7.4 dB.

| Out-of-band gain | Noise | Sweep ends at | Margin | DWA tone | Pseudo DWA tone |
|---|---|---|---|---|---|
| 3 | measured | measured peak, -0.75 dBFS | 13.3 dB | -95.2 dBFS at -30 | -108.6 dBFS at -30 |
| 3 | measured | ideal loop's peak, -0.5 dBFS | 10.4 dB | -95.2 dBFS at -30 | -105.6 dBFS at -0.5 |
| 3 | none | measured peak, -0.75 dBFS | 12.5 dB | -95.8 dBFS at -30 | -108.3 dBFS at -32 |
| 3 | none | ideal loop's peak, -0.5 dBFS | 10.2 dB | -95.8 dBFS at -30 | -106.0 dBFS at -0.5 |
| 3.5 | measured | measured peak, -0.75 dBFS | 13.5 dB | -95.3 dBFS at -30 | -108.8 dBFS at -30 |
| 3.5 | measured | ideal loop's peak, -0.5 dBFS | 10.3 dB | -95.3 dBFS at -30 | -105.6 dBFS at -0.5 |
| 3.5 | none | measured peak, -0.75 dBFS | 11.6 dB | -95.9 dBFS at -30 | -107.5 dBFS at -30 |
| 3.5 | none | ideal loop's peak, -0.5 dBFS | 9.5 dB | -95.9 dBFS at -30 | -105.4 dBFS at -0.5 |

## Figures

The sign-off figures come from `.ci/run` on a clean clone of commit f10b9ec with an empty HOME, pinned to two cores with `taskset -c 0,1`. Its `signoff run` ended in SIGNOFF OPEN with `tone_margin`, `sndr_yield` and `unit_mismatch` met, and the whole of `.ci/run` took 263 s.

| Corner | `margin_db` | DWA tone (at) | Pseudo DWA tone (at) | `top_dbfs` |
|---|---|---|---|---|
| tt | 12.7 dB | -96.2 dBFS (-30 dBFS) | -108.9 dBFS (-34 dBFS) | -0.75 |
| ss, 125 °C | 11.8 dB | -96.1 dBFS (-30 dBFS) | -107.9 dBFS (-30 dBFS) | -0.75 |
| ss, -40 °C | 12.5 dB | -96.0 dBFS (-30 dBFS) | -108.5 dBFS (-30 dBFS) | -0.75 |
| ff, -40 °C | 12.8 dB | -96.1 dBFS (-30 dBFS) | -108.9 dBFS (-30 dBFS) | -0.75 |
| ff, 125 °C | 11.9 dB | -96.1 dBFS (-30 dBFS) | -108.0 dBFS (-30 dBFS) | -0.75 |

The margin is lowest at the hot corners, where the kT/C noise is largest, which suggests that at -30 dBFS Pseudo DWA's largest bin still sits partly on the noise floor.

Every one of the 40 `mc` samples reached the 80 dB floor, so `sndr_yield` is 1. The peak SNDR lay between 86.0 dB (sample 38) and 86.7 dB (sample 29), at -1.0 dBFS to -0.25 dBFS. The kT/C noise (88.1 dB at -2 dBFS by design) and the quantization noise (89.1 dB ideal) set it, and the 0.05% to 0.09% mismatch of the extracted samples adds little.

| Step of that run | Time |
|---|---|
| pytest | 97 s |
| `loop_tone`, each corner | 31 s to 36 s |
| `mc`, each sample (weights and loop) | 2 s to 5 s |
| `signoff run`, whole | 151 s |

## Checks of the measurement

| Figure | Second method | Result |
|---|---|---|
| Tone level | A -100 dBFS tone over a -120 dBFS white floor, eight draws averaged | returned within 0.5 dB |
| SNDR | A -6 dBFS sine and white noise, against N A²/(4 · 1014 σ²) | within 0.15 dB |
| Ideal loop | pydsm's `simulateDSM` on the same ABCD matrix, 6000 cycles | the same codes |
| Loop with mismatch and finite gain | A plain per-sample Python loop (`tests/plain_loop.py`), DWA and Pseudo DWA, 3000 cycles | the same codes |
| Ideal peak SNDR | Closed-form SQNR from the NTF's in-band noise gain | within 1 dB (89.1 dB against 89.2 dB) |
| kT/C noise in the loop | 4kT·1.5/(Cs · 16) at Cs = 31.7 fF, where it dominates | within 8% |
| Measured noise in the loop | White noise of 300 µV in band at -6 dBFS, against the SNR it gives by hand | within 0.5 dB |
| Noise streams | One loop alone and the same loop inside a batch of three | the same codes |
| Leakage | pole 151/152 and gain 150/152 at A = 150 and a1 = 1 | exact |
| Tone measure | Ideal DAC against DWA | at least 13 dB under |
| Tone measure | Margin at 2^17 against 2^18 points, within 1 dB | missed by about 5 dB (L-3), a listed miss |
| Selection | Every scheme against hand-worked selections, Rotation against the reference model over 400 random codes | equal |

A broken sample is never counted as a low one (DR-10). Every measurement refuses a missing, unparsed or non-finite input, and the benches then exit non-zero without printing `peak_ok`. To see the whole chain once, we ran `signoff run` on a copy of the project whose `benches/common.py` removed the weight of `botn[17]` from the log of sample 7 only. The run ended in SIGNOFF FAIL, with `unit_mismatch` and `sndr_yield` each reporting that 1 of 40 runs gave no value. That copy was made from the working tree of commit 2d78c39 with this work not yet committed, and the run is not repeated in CI.

The margin grows with the length because Pseudo DWA's residual spurs are spread over several bins, so its largest bin falls 3 to 4 dB each time the length doubles while DWA's lines stay. The row is judged at 131072 points, where the margin is the smaller one.

## Speed

`make benchmark` runs the Pseudo DWA loop with mismatch and finite gain for 8192 cycles, vectorized and as the plain Python loop of `tests/plain_loop.py`, and prints the CPU time of each per simulated cycle of one loop. Run with one BLAS thread on the working tree that became commit f10b9ec, it printed 4.7 µs for the plain loop, 1.17 µs (4.0 times faster) for the 25 loops of an `mc` sample and 0.15 µs (31 times faster) for the 720 loops of a `loop_tone` corner. The goal of 10 times is met at the tone bench's batch but not at the `mc` bench's, where numpy's cost per call dominates. An `mc` sample still takes about a second for the loop.

## Not checked

- Integrators 2 and 3 use the first OTA's gain, and the model has no settling, slewing or swing limit. The first integrator's noise enters as white noise of its measured in-band power, so the shape of the OTA's flicker noise inside the band is not modelled, and integrators 2 and 3 add none.
- The quantizer is ideal. The flash comes in the second release.
- The margin at 2^17 and 2^18 points does not agree within 1 dB (L-3). The test stays in as a listed miss.
- Without noise, or with the sweep taken to the ideal loop's peak, the margin at tt is under 10 dB (table above). The bench's conditions are the ones argued in L-1 and L-2.
- Only one mismatch draw of 0.5% per seed is used for tones, as the plan asks (eight seeds). The study (`doc/study_pdwa.md`) runs 100.
