# Pseudo DWA study

Our modulator selects the elements of its 31-unit feedback DAC with Pseudo DWA, the scheme of A. A. Hamoui and K. Martin, "Linearity enhancement of multibit delta-sigma modulators using pseudo data-weighted averaging". Section IV of that paper compares Pseudo DWA with eight other DAC treatments on a modulator much like ours (3rd order, feed-forward, 5-bit quantizer, 31-element DAC, OSR 16). `ticas study pdwa` repeats those simulations on our numpy loop model (`ticas/modulator.py` and `ticas/selection.py`). It shows where the model agrees with the paper and what Pseudo DWA costs and gains in our loop.

## Conditions

The study follows the paper's conditions wherever Section IV states them.

| Condition | Paper | This study |
|---|---|---|
| Loop | 3rd order, feed-forward, one NTF zero at DC and two at the band edge | The same, NTF out-of-band gain 3.0 (`design/loop.toml`) |
| Element mismatch | 0.5% (1σ), 100 runs | 0.5% (1σ) on every unit, runs 1 to 100, run n drawn with seed n |
| OTA DC gain | 150 V/V | 150 V/V |
| Noise | none | none, and a second tone run with kT/C noise |
| Input | fs/2048 | fs/2048, 1024 cycles of warm-up |
| SNDR | not stated | 32768 points, Hann window, band to fs/32, signal bins ±3 |
| Averaging | "average of 100 simulations" | mean of the SNDR in dB over the runs |

Table 1 takes, for each scheme, the largest value of the mean SNDR curve over a sweep from -80 dBFS to 0 dBFS (5 dB steps to -15 dBFS, 1 dB steps from -10 dBFS to -5 dBFS and 0.25 dB steps from -4 dBFS). Every peak lies inside the sweep, because at 0 dBFS every scheme overloads to about 19 dB. Pseudo DWA inverts the code LSB for the pointer update on cycles 8, 8 + n_inv and so on. IDWA uses a 32-unit draw, whose first 31 units are the draw that the 31-unit schemes use.

The figures on this page come from the following command, run on the working tree of commit 2d78c39, which then held uncommitted work on the loop model (`ticas/modulator.py`, `ticas/selection.py` and related files). It took 481 s of wall time with three processes and wrote the files `doc/study_pdwa*` next to this page. The same command, run again on commit ee7b5d1 into another folder, wrote the same `study_pdwa.toml` and CSV tables to the last digit. The two runs with other loops below were not repeated.

```
ticas study pdwa --runs 100 --jobs 3 --out-dir doc
```

`--runs 2 --short` runs the same study with two runs and seven amplitudes, and `tests/test_study.py` uses it.

## Peak SNDR (Table 1)

| Scheme | Paper (dB) | Ours (dB) | at (dBFS) | Paper less DWA (dB) | Ours less DWA (dB) |
|---|---|---|---|---|---|
| Ideal DAC | 92.8 | 89.4 | -0.75 | +1.9 | +1.2 |
| No DWA | 60.4 | 65.1 | -0.25 | -30.5 | -23.1 |
| DWA | 90.9 | 88.2 | -0.75 | 0 | 0 |
| Pseudo DWA, n_inv 128 | 89.9 | 87.9 | -0.75 | -1.0 | -0.3 |
| Pseudo DWA, n_inv 64 | 89.1 | 87.6 | -0.75 | -1.8 | -0.6 |
| P-DWA | 89.7 | 87.6 | -1.0 | -1.2 | -0.6 |
| Bi-DWA | 85.8 | 86.2 | -1.5 | -5.1 | -2.0 |
| Ideal RnDWA | 83.2 | 77.2 | -0.25 | -7.7 | -11.0 |
| IDWA | 82.0 | 88.1 | -0.75 | -8.9 | -0.1 |

The per-run SNDR spreads widely where mismatch dominates. At its peak input, No DWA ranges from 57.9 dB to 71.7 dB over the 100 runs, and DWA from 86.7 dB to 90.3 dB. Averaging the noise power over the runs instead of the SNDR in dB moves every entry by 0.7 dB at most, except No DWA, which drops to 64.1 dB (`peak_power_mean_db` in `doc/study_pdwa.toml`).

### Two more loops

To sort out which differences come from our loop and which from the DAC, we ran the study twice more with other conditions. `--out-of-band-gain 4.25` designs a loop with `ticas size loop`'s method from `design/modulator.toml`, only with that out-of-band gain, whose ideal peak (92.7 dB) matches the paper's. It is not our design and serves only this comparison. `--mismatch 0.0075` raises the unit sigma to 0.75%. We chose that value after two trial sweeps of the top 4 dB with the gain of 4.25 at 0.75% and 1% (30 runs each), which are not kept. The two runs took 477 s and 489 s.

```
ticas study pdwa --runs 100 --jobs 3 --out-of-band-gain 4.25 --out-dir doc/study_pdwa_obg4.25
ticas study pdwa --runs 100 --jobs 3 --out-of-band-gain 4.25 --mismatch 0.0075 --out-dir doc/study_pdwa_obg4.25_mismatch0.0075
```

Their tables are kept in those folders. Their plots are not, because no figure on this page uses them.

| Scheme | Paper (dB) | Gain 3.0, 0.5% (dB) | Gain 4.25, 0.5% (dB) | Gain 4.25, 0.75% (dB) |
|---|---|---|---|---|
| Ideal DAC | 92.8 | 89.4 | 92.7 | 92.7 |
| No DWA | 60.4 | 65.1 | 65.3 | 61.8 |
| DWA | 90.9 | 88.2 | 91.5 | 90.8 |
| Pseudo DWA, n_inv 128 | 89.9 | 87.9 | 91.0 | 89.6 |
| Pseudo DWA, n_inv 64 | 89.1 | 87.6 | 90.4 | 88.7 |
| P-DWA | 89.7 | 87.6 | 90.6 | 89.2 |
| Bi-DWA | 85.8 | 86.2 | 88.3 | 86.4 |
| Ideal RnDWA | 83.2 | 77.2 | 77.0 | 73.6 |
| IDWA | 82.0 | 88.1 | 91.6 | 90.7 |

### Readings of RnDWA and IDWA

The paper describes RnDWA and IDWA in a few lines each, and the text leaves each open in one point. For RnDWA it says that the pointer is shifted to a random unit "after each complete rotation (i.e. when the index pointer returns to its exact starting point)", and later that the original scheme shifts after k = 1 complete rotation. Table 1 uses the selection model's reading, in which the pointer jumps once the rotation has used every unit, that is after the first cycle whose code carries the pointer to its start or past it. With codes near mid-scale that happens every second or third cycle. Read literally, the pointer returns to its exact start only when the codes since the last jump add up to a multiple of 31, which can take several rotations. For IDWA the paper says only that an extra unit element is used in the DWA process. Table 1 uses DWA over 32 physical units, one more than the codes need. The other reading keeps the 31 units and advances the pointer by the code plus one, so that one unit is skipped every cycle. `ticas/study.py` holds the other readings, and the study runs them beside Table 1.

| Reading | Gain 3.0, 0.5% (dB) | Gain 4.25, 0.5% (dB) | Gain 4.25, 0.75% (dB) | Paper (dB) |
|---|---|---|---|---|
| RnDWA, jump once every unit is used (Table 1) | 77.2 | 77.0 | 73.6 | 83.2 |
| RnDWA, jump after 2 rotations | 78.8 | 78.8 | 75.4 | |
| RnDWA, jump after 4 rotations | 80.6 | 80.7 | 77.4 | |
| RnDWA, jump when the pointer is back at its exact start | 84.3 | 85.5 | 82.5 | 83.2 |
| IDWA, DWA over 32 units (Table 1) | 88.1 | 91.6 | 90.7 | 82.0 |
| IDWA, 31 units, pointer advanced by the code plus one | 78.6 | 78.7 | 75.3 | 82.0 |

The literal reading of RnDWA comes within 2.3 dB of the paper in every loop, and within 0.7 dB in the loop with 0.75% mismatch, which matches the paper's other rows best (see below). The reading of Table 1 falls 6 dB to 10 dB short. Neither reading of IDWA reproduces the paper's 82.0 dB, which lies between them. The tone runs below use the reading of Table 1 for RnDWA only.

## SNDR against amplitude (Figure 3)

![Mean SNDR against input amplitude, and the loss against DWA](study_pdwa_fig3.png)

The lower plot gives the mean SNDR of DWA less that of each scheme, up to the peak of DWA or of the scheme, whichever is lower, because beyond it the loop overloads. The paper states the largest loss of each scheme in its text.

| Largest loss against DWA | Paper (dB) | Gain 3.0, 0.5% (dB) | Gain 4.25, 0.5% (dB) | Gain 4.25, 0.75% (dB) |
|---|---|---|---|---|
| Pseudo DWA, n_inv 128, whole sweep | within 1 | 0.4 | 0.7 | 1.2 |
| Pseudo DWA, n_inv 64, whole sweep | 1.8 | 0.7 | 1.2 | 2.1 |
| P-DWA, above -40 dBFS | within 1.2 | 0.4 | 0.7 | 1.1 |
| P-DWA, -40 dBFS and below | over 3 | 1.0 | 2.1 | 3.7 |

## Largest in-band tone (Figure 4)

![Largest in-band tone against input amplitude, without and with kT/C noise](study_pdwa_fig4.png)

The tone measure is the project's own. The power spectra of the 100 runs (131072 points) are averaged bin by bin, and the largest bin in the band outside the signal bins is taken, in dBFS. The paper plots the largest tone relative to the average tone power, which we read as that bin over the mean in-band bin of the same spectrum (upper plots). The sweep runs from -80 dBFS to -1 dBFS. The left plots are the paper's condition, without noise. The right plots add the kT/C noise of our sampling capacitors, 8.9e-5 of full scale for each sample (Cs of 3.17 pF at 27 °C, with the excess factor of 1.5 that `design/modulator.toml` assumed when the study ran; `ticas study pdwa` now takes the factor that the unit was sized with, 2.98 measured on the OTA, so a new run adds more noise).

The paper states the reduction of the largest in-band tone against DWA. We give it as the largest value of DWA over the sweep less the largest value of the scheme.

| Reduction against DWA | Paper (dB) | No noise, over mean bin (dB) | No noise, dBFS (dB) | kT/C noise, over mean bin (dB) | kT/C noise, dBFS (dB) |
|---|---|---|---|---|---|
| Pseudo DWA, n_inv 128 | about 14 | 4.8 | 5.5 | 13.9 | 13.9 |
| Pseudo DWA, n_inv 64 | about 15 | 6.3 | 8.6 | 14.7 | 15.4 |
| Ideal RnDWA | about 18 | 19.7 | 10.7 | 18.2 | 10.8 |

With kT/C noise, the reductions over the mean bin agree with the paper's to within 0.3 dB. The largest tone of DWA is -97.1 dBFS, at -30 dBFS input, where Pseudo DWA reaches -111.0 dBFS (n_inv 128) and -112.5 dBFS (n_inv 64). Ideal RnDWA keeps its largest bin within 3.5 dB of the mean bin at every amplitude, but its random pointer raises the whole in-band floor, and its largest bin rises from -112 dBFS to -108 dBFS with the amplitude.

Without noise, the reductions of Pseudo DWA are much smaller, because the tones no longer come from the DAC alone. With an input at exactly fs/2048 and no noise, the loop often settles into a periodic orbit, which puts its quantization error into harmonics of the input. The study counts a run as periodic when the last quarter of its codes repeats after 1, 2, 4, 8, 16 or 32 input periods. Over the sweep without noise, 80% of the runs with the ideal DAC are periodic, as are 76% of the DWA runs, 39% and 26% of the Pseudo DWA runs (n_inv 128 and 64) and none of the RnDWA runs. With kT/C noise none is. The ideal DAC then shows tones up to 25.7 dB over the mean bin (-97.5 dBFS), as large as those of DWA, while with kT/C noise its largest is 6.9 dB (-113.6 dBFS). The paper reports no obvious in-band tones with an ideal DAC, so its loop does not seem to have fallen into such orbits. Pseudo DWA inverts the LSB every 128 or 64 cycles, both divisors of the 2048-cycle input period, so a Pseudo DWA loop can still repeat itself, while the random jumps of RnDWA prevent it.

## Output spectra (Figure 2)

![Output spectra at -30 dBFS with DWA and Pseudo DWA](study_pdwa_fig2.png)

The spectra are the averaged power of the 100 runs at -30 dBFS, the input at which DWA gives its largest tone in both tone runs. As in the paper, DWA shows strong in-band tones and Pseudo DWA spreads them into a smooth floor. Without noise (left) the periodic runs still leave a comb of lines under Pseudo DWA, and with kT/C noise (right) the in-band floor is smooth.

## Differences from the paper

Every difference of more than 1 dB between our figures and the paper's is listed here, with what our runs show about it.

**Ideal DAC, 3.4 dB lower.** Our NTF has an out-of-band gain of 3.0, and `design/loop.toml` gives its ideal peak as 89.1 dB with an ideal OTA. The loop with an out-of-band gain of 4.25 reaches 92.7 dB, and the paper does not state its own.

**DWA, Pseudo DWA and P-DWA, 1.5 dB to 2.7 dB lower.** These follow the ideal DAC, because quantization noise dominates them. In the loop with an out-of-band gain of 4.25 they lie 0.6 dB to 1.3 dB above the paper's values, and with 0.75% mismatch as well they lie 0.1 dB to 0.5 dB below them.

**No DWA, 4.7 dB higher.** This does not depend on the loop (65.3 dB with an out-of-band gain of 4.25). With 0.75% mismatch it falls to 61.8 dB. The same change brings every scheme of Table 1 except RnDWA and IDWA to within 1.4 dB of the paper, and the literal reading of RnDWA to within 0.7 dB. In our model the paper's figures therefore behave as if its 0.5% were about 0.75%. We could not find the reason in the paper's text, whose equation (1) defines the mismatch of a unit against the mean of the units as we do. The main study keeps 0.5%, the stated condition.

**Losses against DWA smaller than the paper's.** Pseudo DWA loses 0.3 dB and 0.6 dB at the peak against the paper's 1.0 dB and 1.8 dB, and Bi-DWA loses 2.0 dB against 5.1 dB. These losses are mismatch noise, so they grow with the mismatch, and at 0.75% with the gain of 4.25 they reach 1.2 dB, 2.1 dB and 4.4 dB.

**P-DWA at low amplitude.** The paper reports a loss against DWA of over 3 dB at -40 dBFS and below and of at most 1.2 dB above. The main study shows the same pattern on a smaller scale, 1.0 dB and 0.4 dB. With the gain of 4.25 and 0.75% mismatch the loss reaches 3.7 dB and 1.1 dB, as in the paper. Our P-DWA splits the 31 units into halves of 16 and 15 and gives the odd unit of a code to the first half, which is all the paper describes.

**Ideal RnDWA, 6.0 dB lower.** This follows from the reading of RnDWA (see above). The literal reading gives 84.3 dB, 1.1 dB above the paper.

**IDWA, 6.1 dB higher.** DWA over 32 units performs like DWA over 31 in our model, 0.1 dB apart. The other reading gives 78.6 dB. We have not found a reading that gives the paper's 82.0 dB.

**Tone reductions without noise.** These are explained in the section on Figure 4. With kT/C noise our reductions match the paper's.

## Not run

The tone runs use only the reading of Table 1 for RnDWA, and the other readings have SNDR figures only. The effect of a finite pseudo-random sequence in RnDWA, which the paper leaves to simulation, is not run. The loops with an out-of-band gain of 4.25 serve this comparison only, and none of their figures applies to our design. The OTA is modelled by its DC gain alone, as in the paper, and nothing here covers settling, slewing or the timing of the selection logic.
