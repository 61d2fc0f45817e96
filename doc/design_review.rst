Design review
=============

The plan of the first release (TICAS architecture) was reviewed before any
design work started. Each case DR-1 to DR-12 was worked through the plan with
hand models and a few small ngspice decks of single devices and short chains,
and the plan now carries every fix. No requirement of the specification was
eased. The full cases are in Design review of the first-release plan, one
section for each number.

A second review, rows SR-1 to SR-3, was made by reading the plan only, and none
of its cases was simulated. The blocks they concern are not built yet, so each
fix is written as the rule that the later block must follow, and each case
stands in the reason of its row on the project's pending list until that
block is built. Their arithmetic was recomputed and holds. The changed plan
was then read once more, which gave DR-13 to DR-17. A third round, after the
OTA was drawn and signed off, gave DR-18 to DR-22. A fourth reading, of the
selection logic's two departures from the plan (registers that move at the φ1
edge and an encoder of grouped runs), gave DR-23 and DR-24; the first was
confirmed by simulation on the project's benches.

Built so far are the DAC array (the unit capacitor sized from kT/C and the
kit's MIM data, the gdstk layout of 62 units in a dummy ring, and the ``mc``
bench that measures the 62 extracted weights) and the behavioural loop (the
NTF and its feed-forward realization in ``design/loop.toml``, the numpy model
with every element selection scheme of the reference paper, the reference
model of Pseudo DWA, the peak SNDR of each ``mc`` sample and the
``loop_tone`` bench). Rows L-1 to L-3 were found while the loop was built.
The first-integrator OTA and its switches now have their sizing, schematics
and the ``ota_ac`` and ``settle`` benches, judged on the schematic until the
OTA is drawn; rows O-1 to O-5 were found while they were built. The OTA is
now drawn by the project's own transistor generator and its benches run on the
extracted netlist; rows O-6 and O-7 were found while it was laid out. The
Pseudo DWA selection logic has its schematic and its ``pdwa_function`` bench,
judged on the schematic until it is drawn. A
reading of the project's own checks and their tests, with probes on a copy of
the tree, then gave rows C-1 to C-9: checks that passed an input they could not
judge, and figures that were held only against themselves. Where a test belongs
to a later block, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - The settling band was centred on the output at the end of φ2, so the
       figure could never exceed 7.51 ns, and a single pole of τ = 5 ns read
       7.49 ns and passed.
     - The band is centred on the settled value of a second run with φ2 held
       for 60 ns. The error left when φ2 opens has its own row
       (``settling_window``, at most 0.1%), because φ2 is shorter than the
       7.8 ns bound.
     - ``tests/test_settling.py`` reads single poles of τ = 1.0 ns and 1.2 ns
       as 6.91 ns (under the bound) and 8.29 ns (over it), and a 5 ns pole as
       34.5 ns. The ``settle`` bench centres the band on the end of its held
       run, on the schematic OTA and switches (``settling/schematic``).
   * - DR-2
     - high
     - An NMOS-only shifter passes a high only to about 0.83 V at ss, -40 °C
       and 1.62 V, so its restorers switch late or never and the delay
       reaches 12 ns against 7.8 ns.
     - The shifter uses CMOS transmission gates driven by the pointer bits
       and their complements, with buffers after the third and fifth stages
       (about 1.1 ns with the same loads). This departs from the reference
       paper's NMOS shifter, which the statement of work does not require.
     - Partly. The logic's shifter uses transmission gates with inverting
       buffers after the third and fifth stages. On the schematic with the
       searched sizes, ``pdwa_delay`` reads the shifter at 0.54 ns and
       encoder plus shifter at 1.59 ns at ss and -40 °C, the worst corner,
       and ``pdwa_function`` meets its row at every corner (``.ci/run`` of
       commit c857be9, in the selection logic's datasheet). The extracted
       cell comes with its layout.
   * - DR-3
     - high
     - The fault build reran the sizing search, which undid the halved-pair
       patch, and a pair at high gm/Id loses only about 5% of its gm when
       halved, which is inside the 10% margins.
     - ``make views`` builds from the committed sizes without a search, and
       the sizing report prints the halved pair's figures at every corner.
       The fault entry names the most sensitive row. If no binding row fails,
       the design is not weakened, and the fault stays listed with the faulty
       copy's figures until a check that a designer would hold anyway catches
       it (the OTA's in-band input noise against the kT/C excess factor is
       the first candidate).
     - ``make views`` builds from ``design/ota.toml`` without the search,
       the sizing report gives the halved pair's figures at every corner, and
       ``tests/faults/halved_input_pair.patch`` is a fault whose build draws
       and extracts the faulty copy. On the OTA sized on the loop's largest
       step (DR-23) the faulty copy settled in 7.89 ns and left 0.145% at
       ss and 125 °C, past both bounds (``.ci/run`` of commit c857be9). On
       the OTA sized for power it settles in 7.56 ns and leaves 0.106%
       there, caught by ``spec:settling_window/schematic`` alone (OTA
       datasheet). No noise check was needed (design review DR-22).
   * - DR-4
     - high
     - At 32768 points the largest in-band bin is mostly noise, so even an
       ideal DAC read only 7.8 dB under DWA and the 10 dB row could not be
       met by any design.
     - The tone bench uses 131072 points and averages the power spectra of
       the eight mismatch draws bin by bin before the largest bin is taken.
     - ``tests/test_spectrum.py`` returns a -100 dBFS tone over a -120 dBFS
       floor within 0.5 dB. ``tests/test_loop_benches.py`` shows an ideal DAC
       at least 13 dB under DWA, with the kT/C noise of L-1. The margin does
       not agree within 1 dB between 2^17 and 2^18 points (L-3), and that
       test stays in as a listed miss.
   * - DR-5
     - high
     - The planned benches needed at least 62 minutes on two cores against
       the 60 minute CI limit, mostly for the 260-cycle function bench, the
       fault that repeats it and model loading in about 105 ngspice
       processes.
     - The counter's reset value puts the first inversion at cycle 8, so 144
       cycles see two of them. One ``mc`` bench gives the weights, the OTA
       gain, the mismatch sigma and the SNDR of a sample. The sizing search
       keeps one ngspice process per corner, fault builds skip the search,
       and CI prints the time of each step.
     - Partly. The OTA search keeps two ngspice processes open per corner
       (the gain deck and the lumped transfer) and changes only parameters
       between trials. The whole CI time is in the OTA's datasheet; the
       logic benches are not built yet.
   * - DR-6
     - medium
     - At ss and -40 °C an nfet_01v8 switch at 0.81 V is in weak inversion
       (112 kΩ·µm against 22 kΩ·µm at tt), so a switch sized at tt adds a
       0.89 ns pole and needs about 8 ns to settle to 0.1%.
     - The OTA input common mode, the switch devices (lvt where they help)
       and the OTA topology are chosen together, and each switch's resistance
       and capacitance enter the settling budget at ss and -40 °C. The
       switches stay on the pending list until they are drawn with the
       integrator cell.
     - The OTA takes its input at 0.3 V, where an nfet_01v8 switch measures
       0.85 to 1.65 kΩ·µm over the corners (166 kΩ·µm at 0.81 V at ss and
       -40 °C in the project's switch tables). ``tests/test_ota_sizing.py`` holds
       each switch's R·C over its signal range at every corner inside its
       budget, and ``settle`` runs both signs at every corner.
   * - DR-7
     - medium
     - An input offset sigma of about 2.9 mV times a gain of 200 drives about
       30% of Monte Carlo samples out of the ±0.6 V output range in an
       open-loop bench, where their gain collapses.
     - The gain is measured with the DC loop closed through a very large
       resistance and the AC loop open.
     - ``ota_ac`` and the gain in ``mc`` and ``loop_tone`` close the DC loop
       through 1e12 Ω into 1 F. ``tests/test_ota_benches.py`` moves the input
       by ±5 mV and the gain by less than 5%.
   * - DR-8
     - medium
     - The settling band is about ±97 µV wide, while ngspice's default reltol
       of 1e-3 accepts errors of about 0.8 mV on a 0.81 V node.
     - The settling deck runs with reltol 1e-6, small vntol and chgtol, and a
       maximum step of 10 ps over φ2.
     - ``tests/test_settling.py``: an RC deck through the bench's options
       reads 6.908τ, and reltol 1e-7 moves it by under 1e-5 ns. vntol is
       0.1 µV, not smaller, because at 1 nV the switch cell's logic stalled
       the transient at the clock edges.
   * - DR-9
     - medium
     - A ripple adder whose carry out feeds its own carry in holds its last
       carry, so with y toggling between 0 and 31 the pointer never held 31
       for a rising edge and the delay bench missed the shifted legs.
     - A carry-select adder computes ptr + y' and ptr + y' + 1 and takes the
       second on carry out, with no loop. The delay bench prints the pointer
       at each timed edge and fails unless both edges were taken at 31.
     - The reference model holds the pointer at 31 for y = 31, 0, 31, 0 from
       reset (``tests/test_selection.py``). The logic's adder is carry select
       (``ticas/pdwa/description.py``), and the ``pdwa_function`` bench opens
       with the same four codes and reads the pointer register back every
       cycle, on the schematic at all five corners (``.ci/run`` of commit 2b42aa7).
   * - DR-10
     - medium
     - A NaN weight or a missing gain made ``peak_ok`` print 0, so 36 good
       samples of 40 still passed the 0.9 mean, and Python's max over a sweep
       with a NaN depended on where the NaN stood.
     - Every measurement refuses a missing, unparsed or non-finite input, and
       the bench exits non-zero.
     - The weight and sigma code refuses a missing, NaN or garbled value
       (``tests/test_weights.py``). A NaN or garbled gain, a NaN at the first
       and at the last sweep point, a missing weight and a garbled gain floor
       each raise (``tests/test_loop.py``, ``tests/test_spectrum.py``,
       ``tests/test_loop_benches.py``), and the benches then exit non-zero
       without printing ``peak_ok``. The whole run with one sample's weights
       removed is described in the behavioural loop's datasheet.
   * - DR-11
     - low
     - The code y = 31 has no 1-to-0 transition inside 31 bits and encoded
       as 0, so an inversion cycle gave y' = 1 instead of 30, and a loop
       stimulus near -2 dBFS never contains 0 or 31 to show it.
     - The transition detector pads the code with a 1 below bit 0 and a 0
       above bit 30.
     - The reference model of Pseudo DWA passes these directed cases against
       hand-worked pointers (``tests/test_selection.py``). The same six cases
       (y = 0 and y = 31 on the inversion cycle from pointers 0, 5 and 31)
       run through the transistor netlist at tt in ``tests/test_pdwa_sim.py``
       and agree with the model, and the ``pdwa_function`` bench puts 0 on
       its first inversion cycle and 31 on its second (``.ci/run`` of commit 2b42aa7).
   * - DR-12
     - low
     - At ss, 125 °C and high capacitance the input pair alone needs about
       1.57 mW, a folded cascode 2.6 mW or more, and a telescopic stage
       leaves its tail about 20 mV at ss and -40 °C.
     - The power budget is stated at the worst-corner load, and the sizing
       reports the best power of each topology. The stretch row is not eased
       and gates nothing.
     - ``design/ota.toml`` gives the best power of each topology at the
       worst-corner load (folded cascode met every row, the telescopic stage
       did not, O-3), and ``tests/test_ota_sizing.py`` holds gm, Id and power
       at ss and 125 °C within 10% of the hand figures.
   * - SR-1
     - high
     - The settling bench times from the φ2 edge without the latch and driver
       delay to the DAC switches (about 0.6 ns at ss), so with a 1.07 ns time
       constant it reads 0.09% where the integrator is left with 0.16%.
     - The settling bench must switch the DAC bits from the previous code to
       the new one after the φ2-to-``sel`` delay of the extracted logic at the
       same corner, with the real switch gates as its load.
     - Met by a change of clocking (DR-23). The selection latches are open in
       φ1 and hold ``sel`` through φ2, so the selection is in place before the
       φ2 edge and no φ2-to-``sel`` delay is left to time. ``pdwa_delay``
       prints when the last ``sel`` settles after the φ1 edge and its margin
       to the fall of φ1 at every corner (the selection logic's datasheet),
       and ``settle`` holds the new code's selection from before the φ2
       edge.
   * - SR-2
     - high
     - Input switches sized only for 0.1% settling (RC up to 1.08 ns at ss and
       -40 °C) change resistance with the signal, which puts a third harmonic
       near -61 dB in band for a large 0.65 MHz input, and no row measures it.
     - The input switches must be sized to a distortion limit consistent with
       80 dB, bootstrapped if needed. A low test tone such as 31 kHz cannot
       serve, because it puts the harmonic near -87 dB.
     - Not built yet. It comes with the input switches, as a transistor-level
       sampling bench at ss and -40 °C with a large input near 0.65 MHz.
   * - SR-3
     - medium
     - The plan shortens the function bench first once CI passes 50 minutes,
       which its 54 minute budget already does, and at about 110 cycles the
       inversion at cycle 136 is lost, so a counter that inverts only once or
       every 256 cycles gives zero errors while the tone and SNDR rows, whose
       numpy model inverts every 128 cycles, still pass.
     - The function bench must run at least 144 cycles and fail unless it saw
       two inversions 128 cycles apart. CI time is saved elsewhere.
     - ``pdwa_function`` runs 144 cycles whenever the first 16 agree with the
       model and counts an error unless it saw two inversions 128 cycles
       apart; ``tests/test_pdwa_function.py`` gives errors for traces of a
       counter of period 256, one that inverts once, and inversions 127
       cycles apart. The schematic saw inversions at cycles 8 and 136 at
       every corner (``.ci/run`` of commit 2b42aa7).
   * - DR-13
     - high
     - Once the new benches were costed, the plan's CI budget came to 54
       minutes on two cores before the sampling bench and the t_sel runs.
     - The settling bench replays a measured φ2 edge instead of carrying the
       logic, the function and delay benches load ``sel`` with capacitors,
       and the sampling bench uses 96 samples. Each bench's time is measured
       when it is added.
     - Partly. ``loop_tone`` and the loop part of ``mc`` are timed in the
       behavioural loop's datasheet, and ``pdwa_function`` and
       ``pdwa_delay`` at each corner in the selection logic's datasheet. The
       settling bench runs no logic since the selection latch opened in φ1
       (DR-23). The sampling bench is not built yet.
   * - DR-14
     - high
     - The ``no_lsb_inversion`` patch removed the mux from the netlist writer
       only, so the extracted layout still inverted and the function bench
       read no error.
     - The patch changes the one description that both the netlist writer
       and the layout generator read.
     - ``tests/faults/no_lsb_inversion.patch`` edits the logic's description
       (``ticas/pdwa/description.py``), from which ``make views`` writes the
       schematic; its entry is caught by ``spec:selection_function`` on the
       schematic (``.ci/run`` of commit 2b42aa7). The layout generator, still to come, is to read
       the same description.
   * - DR-15
     - high
     - A settling bench that holds the code steady pays nothing for t_sel,
       while the loop's worst pair of consecutive codes leaves about 0.16%.
     - The behavioural loop writes the worst pair (input, previous code, new
       code) to ``design/loop.toml``, and the settling bench drives it.
     - Replaced by DR-23. With the selection latch open in φ1 the code is in
       place before φ2, so the previous code leaves the transfer and the
       worst cycle is the largest step. ``ticas size loop`` writes that
       cycle with its Pseudo DWA pointer (``[largest_step]``), and
       ``tests/test_loop.py`` checks it in both orders and on the committed
       file.
   * - DR-16
     - medium
     - A bootstrapped switch with its body on vss has about 2.7 V from gate
       to body while on, so the plan's voltage rule could not be met, and
       nothing checked device voltages.
     - The rule names gate-source, gate-drain and drain-source at all times
       and gate-body while off, and the sampling bench prints
       ``max_stress_v``.
     - Not built yet. It comes with the switches and the sampling bench.
   * - DR-17
     - medium
     - A sampling bench at 0.5 MHz reads the tracking-lag harmonic 2.5 dB
       better than at fB/3, and a 110 dB floor was out of ngspice's reach.
     - One input cycle in 96 samples, and a floor of at least 100 dB.
     - Not built yet. It comes with the sampling bench.
   * - DR-18
     - high
     - The noise figure of the plan left out the kT/C of φ1 and referred the
       φ2 noise by Cint/Cs from the output voltage, which counts the summing
       node's noise that leaves with Cs when φ2 opens. With a noiseless
       amplifier the first reads an excess factor of 0.5, and the second
       overstates the OTA's share about 3.3 times at a1 = 1.
     - The φ2 figure is the noise of the charge that Cint keeps, the voltage
       across both Cint referred by Cint/Cs, which by charge conservation is
       (Cs + Cin)/Cs times the summing node's noise. The φ1 kT/C of Cs
       through the input and top-plate switches is added.
     - ``tests/test_noise.py``: the deck with a noiseless amplifier and
       resistive switches reads 0.9999, its φ1 part is kT/Cs by hand within
       1%, and the OTA's thermal share at tt agrees with a single-pole hand
       estimate within 30%. ``ticas noise`` writes the figures of the
       extracted OTA to ``design/noise.toml``, and ``mc`` and ``loop_tone``
       measure them in their own ngspice run (figures in the OTA's
       datasheet).
   * - DR-19
     - high
     - With t/τ near 7.1 a resistance that raises τ by 5% multiplies the
       window error by 1.4, and signoff's capacitance-only extraction sees
       no resistance. The 17% gain drop of the first rc reduction (O-7) is
       not explained.
     - The sizing's deck includes every resistance that moves τ by more than
       0.5% or the gain by more than 2%, and the 17% is explained before a
       new design is committed.
     - The 17% is explained: a resistance extraction of the layout of
       12fa83c read −23.3% gain at tt with every resistance and −10.9% with
       metal only; the rest is Magic's contact model, which counts the
       contact resistance that the kit's models already hold (OTA
       datasheet, Resistance). The metal of the sources' drains and of the
       folding nodes moves the gain by more than 2% and the folding nodes
       move τ by −2.6%. These resistances are not yet in the search's deck,
       so this row stays open; the rc figures of the committed design are
       in the OTA's datasheet (``doc/rc/ota_rc.py`` run before its commit).
   * - DR-20
     - high
     - The CI budget did not close with the sampling bench, the extracted
       switch cell and the function bench's measured time: about 69 minutes
       against 60.
     - The pytest check of the OTA's search re-evaluates the committed point
       and replays the first trials of its trace, the settling bench holds
       φ2 30 ns, the switch cell's fingers are joined, and the sampling
       bench simulates single cycles.
     - The first two are in: ``tests/test_ota_size.py`` and
       ``tests/cases/make_settle_hold.py`` with its test (figures in the
       OTA's datasheet). The search's gain and settling processes drop each
       trial's plots, which had grown them by about 2 MB a trial. The switch
       cell and the sampling bench come with their own issue.
   * - DR-21
     - medium
     - A bias that tracks the corner gives no current back at ss and 125 °C,
       which sets the stretch row, and a constant-gm reference loses gm
       there with the high-resistance corner.
     - The lever is dropped for the stretch row.
     - No such bias is drawn.
   * - DR-22
     - medium
     - The in-band noise was named as the check that catches the halved
       input pair, but the sampled thermal noise of a single-pole OTA hardly
       depends on gm.
     - ``settling_window`` catches the fault at a design that keeps its 10%
       margin.
     - The ``halved_input_pair`` entry of ``signoff/ticas.toml`` names
       ``spec:settling_window``, caught at ss and 125 °C by 6% on the present
       design (figures in the OTA's datasheet).
   * - DR-23
     - high
     - The settling bench set its old and new selections unrotated, so for
       its pair (codes 14 then 17) 3 bits moved, where the logic moves 14
       down and 17 up at the φ2 latch, 24 to 34 ps apart. The review's run
       with the rotated selections on the extracted OTA and array of ae0aa85
       read 0.0315% and 6.69 ns at ss and 125 °C against the bench's 0.0223%
       and 6.41 ns (the review's figures; that run was not repeated here).
     - The selection latches open in φ1 and hold through φ2
       (``ticas/pdwa/description.py``), the search bounds the time from the
       code's arrival to the last ``sel`` at 90% of what φ1 leaves after the
       flash, and the settling bench holds the new code's selection, rotated
       as the reference model rotates it, from before the φ2 edge, on the
       loop's largest step in both signs. The worst pair and the assumed
       t_sel and τ are gone from ``design/loop.toml`` and the OTA's
       requirements, and the OTA was sized again on the new stimulus.
     - ``tests/test_settle_bench.py`` holds the bench's selection equal to
       the reference model's for a run inside units 0 to 30, one that wraps
       past unit 30, one from pointer 31 and the committed step, in both
       signs, and a copy of the bench without the rotation
       (``tests/cases/settle_unrotated.patch``) fails it.
       ``pdwa_function`` passes at every corner with the new latch phase and
       still catches ``no_lsb_inversion``, and ``pdwa_delay`` prints the
       ``sel`` settling time and margin in φ1 (figures and runs in the
       selection logic's and the OTA's datasheets).
   * - DR-24
     - low
     - The delay bench timed the encoder on 31 to 0 and 0 to 31, where code
       bits 0 to 3 pass one gate fewer than their deepest tree (2 to 1 takes
       seven gates against six).
     - The bench also times the code changes 15 to 16 and 16 to 15, which
       pass every code bit through its deepest tree in both directions, and
       keeps the worst encoder edge.
     - ``tests/test_pdwa_delay.py`` walks every code change through the
       description's encoder gates with one step a gate and finds that the
       bench's edges reach the greatest depth of every bit in both
       directions; the worse of the two stimuli is kept in both orders of two
       unequal figures.
   * - L-1
     - high
     - Without noise, the loop with its input exactly at fs/2048 settles into
       a periodic orbit, so its quantization error lies in lines at the
       input's harmonics. An ideal DAC then reaches -97.5 dBFS in band, as
       high as DWA's largest tone, and a tone figure taken that way measures
       the orbit.
     - The ``loop_tone`` bench adds the kT/C noise of the sampling
       capacitors at the corner's temperature, which the real integrator
       has. This departs from the plan, which followed the reference paper
       in leaving noise out.
     - ``tests/test_loop_benches.py`` (ideal DAC at least 13 dB under DWA),
       the study of the reference paper (Figure 4, with and without noise)
       and the margins without noise in the behavioural loop's datasheet.
   * - L-2
     - medium
     - The ideal loop peaks at -0.5 dBFS, where the loop with 0.5% draws
       already overloads. Its SNDR falls by 0.8 dB from -0.75 dBFS, and the
       largest bins of both schemes jump by 10 dB or more (Pseudo DWA to
       -105.7 dBFS at tt), which is not a DAC tone.
     - The tone sweep ends at the peak of the mean Pseudo DWA SNDR of the
       draws, taken from the same run, and the bench prints it as
       ``top_dbfs``.
     - ``tests/test_loop_benches.py`` (the cut, with the peak at either of
       two points).
   * - L-3
     - low
     - Pseudo DWA's residual spurs are spread over several bins by the
       inversion, so its largest bin falls 3 to 4 dB each time the length
       doubles, while DWA's lines stay. The margin grows by about 5 dB from
       2^17 to 2^18 points, against the 1 dB that DR-4 expected.
     - None. The margin at 131072 points is the smaller one, so the row is
       judged on the harder figure.
     - Listed miss in ``tests/test_loop_benches.py``.
   * - O-1
     - high
     - signoff's header defines ``.param vdd``. With the settling deck's
       supply node also called ``vdd``, ngspice (in the kit's ``hsa`` mode)
       left the switch cell's logic outputs near 1.1 V at ss and -40 °C,
       with no current in the pull-up that should hold them at 1.62 V. The
       code then acted backwards there, the step came out 0.10 V instead of
       0.15 V, and ff at 125 °C showed a tail of 600 µV that took 50 ns to
       fade. The OTA's own decks gave the same figures with either name.
     - Every deck of the project calls its supply node ``supply``.
     - ``tests/test_ota_benches.py`` checks the logic levels of the settling
       deck at ss and -40 °C under a header with ``.param vdd``; with the old
       node name it fails.
   * - O-2
     - medium
     - The sizing search's lumped charge transfer leaves out the extracted
       array's parasitics and the switch cell's transistors. Against the
       ``settle`` bench on the first sized design it read the settling time
       0.12 to 0.65 ns early, and at ss and 125 °C 7.46 ns and 0.090% where
       the bench read 8.11 ns and 0.20%, so a design at the search's 10%
       margin missed the row.
     - The search times its figures from a φ2 edge before the real one,
       0.7 ns on the first design and 0.35 ns since the lumped deck models
       the switches' kick (OTA datasheet, What sets the settling). The
       bench stays the judge.
     - The ``settle`` rows on the schematic at every corner (OTA datasheet).
   * - O-3
     - low
     - The telescopic stage needs about 1 V at its input at ss and -40 °C,
       where only a pfet_01v8_lvt switch conducts. Its summing-node switches
       come to 464 µm and 1114 µm, which lowers β to 0.36.
     - Both topologies are searched, and the report gives each one's best
       power at the worst-corner load and what it missed.
     - ``design/ota.toml`` (``[topologies]``).
   * - O-4
     - medium
     - The folded stage's branch current is the difference of the nfet
       sinks' and the pfet tail's mirrored currents, which drift apart over
       corners. With half of the upper sources under common-mode feedback
       the outputs sat at 0.61 V at ss and -40 °C, and the gain there was
       sensitive to the operating point (325 V/V in the bench, 454 V/V in
       the search's deck).
     - Three quarters of the upper sources are under the feedback, and the
       search holds the output common mode within 50 mV of 0.81 V at every
       corner.
     - ``tests/test_ota_sizing.py`` (a common mode just inside and just past
       the range), and the figures per corner in ``design/ota.toml``.
   * - O-5
     - high
     - With three quarters of the upper sources mirrored from the feedback's
       diode at a ratio of 31, the feedback loop's own bandwidth passed the
       pole of that diode. A 30 mV common-mode step rang for 20 ns, and in
       the settling bench the charge kicks at the phase edges left a
       differential error near 250 µV for 10 ns at ss and 125 °C (16 ns to
       settle), which the lumped deck of the search did not show.
     - The feedback current follows the trim current at a ratio of 4, which
       settles the same step within 10 ns.
     - ``tests/test_ota_benches.py`` steps the input common mode by 30 mV at
       ss and 125 °C and holds the output common mode within 1 mV from
       10 ns after the step.
   * - O-6
     - medium
     - The schematic's transistors carry no source or drain junctions: the
       kit's device wrappers default ``ad``, ``as``, ``pd`` and ``ps`` to 0
       and the netlist writer gives none. Against the extracted OTA at tt,
       ``ota_ac`` read the unity-gain frequency 13.6% lower (489 MHz against
       566 MHz, CI runs of 6451743 and 148af9e) and the phase margin 8° lower, because the junctions and
       216 fF of wiring load each output and 338 fF of wiring each folding
       node.
     - The rows are judged on the extracted OTA. The schematic and the
       search's deck carry each device's junctions as the layout draws
       them, which for one finger of the pair are Magic's figures exactly
       (``tests/test_ota_search.py``).
     - ``ota_ac`` on the extracted OTA at every corner (OTA datasheet).
   * - O-7
     - medium
     - Magic writes each of the OTA's 1122 fingers as an instance of its
       own, and its resistance extraction meshes the n-well and the tie
       contacts into 75,627 resistors. The settling bench ran about three
       times slower on the capacitance-only netlist than on the schematic,
       and ``ota_ac`` on the resistive one had not found its operating point
       after six minutes.
     - The OTA is extracted with capacitance only, and the build joins its
       identical parallel fingers into instances with ``m`` and the kit's
       ``mult`` (73 instances), which signoff signs off on after matching it
       with the schematic.
     - ``tests/test_parasitics.py`` (the join, and ngspice on fingers as
       drawn and as joined, nominal and over twelve mismatch seeds); the same
       ``ota_ac`` figures to seven digits on both netlists (OTA datasheet).
       The resistance that the capacitance-only extraction leaves out is
       measured by ``doc/rc/ota_rc.py`` (OTA datasheet, Resistance and
       Figures; design review DR-19).
   * - C-1
     - high
     - ``ticas check implant`` reported a GDS with no diffusion or tap (a
       metal-only file) as clean and exited 0, so a wrong layer map would
       have passed every drawn cell.
     - A cell with nothing to check is refused with a message that says so.
     - ``tests/test_implant.py``, with the just-past tap case (rule 5b at
       0.120 µm), the implant chosen by the larger overlap in both
       directions, and both sides of the butting exemption's 0.125 µm reach.
   * - C-2
     - high
     - ``ticas merge`` joined identical instance lines of two subcircuits
       across ``.ends``, so the second subcircuit lost its device (in the
       ngspice operating point of ``test_two_cells_draw_the_same_current_joined``
       on the old join, the first cell drew 31.5 µA and the second none,
       against 15.8 µA each as drawn), and an empty file exited 0 and
       reported one instance.
     - Fingers are joined only inside their own subcircuit. An empty or
       instance-free netlist and an unbalanced ``.subckt`` are refused, and
       the printed count is that of the written file.
     - ``tests/test_merge.py`` (the command, with fingers that differ in one
       parameter left apart) and ``tests/test_parasitics.py``. The drawn OTA's
       1122 fingers join into the same 73 instances as before.
   * - C-3
     - medium
     - ``parasitics.wiring_ff`` returned -5 fF for a negative capacitor,
       read ``1e999`` as infinity, and added up the capacitors of a net name
       in every subcircuit of a file.
     - Negative and non-finite values are refused, and a netlist of several
       subcircuits needs the cell named.
     - ``tests/test_parasitics.py``.
   * - C-4
     - medium
     - The OTA gain was read as ``abs(v(outp) - v(outn))``, so an amplifier of
       the wrong sense read +500 V/V, and the read-out was compared only with
       figures of the same circuit.
     - ``gain_vv`` is the in-phase part of the output over the stimulus, so
       the wrong sense reads negative and fails ``ota_gain``.
     - ``tests/test_ota_benches.py``: behavioural amplifiers of +500 V/V
       (offsets 0 and ±10 mV) and -500 V/V through the ``ota_ac`` deck and
       the gain lines of ``mc`` read within 1%, or are refused. The
       ``ota_ac`` deck on the OTA's schematic at tt, run in ngspice outside
       sign-off with the old and the new read-out, gives 488.1485 V/V both
       times. The CI run of 6f8507c gives the extracted OTA 322.59 to
       589.53 V/V, the 322.6 to 589.5 V/V of the CI run of 135aa57 to the
       digits recorded for that run.
   * - C-5
     - medium
     - The hand figures of the OTA at ss and 125 °C were compared with a
       number stored beside them, so a doubled gm in the hand calculation
       still passed.
     - The test computes the hand figures from the code and compares them
       with an ngspice operating point of the committed schematic.
     - ``tests/test_ota_sizing.py``: on the OTA sized on the largest step
       (DR-23), gm 7.735 against 7.802 mS, Id 773.2 against 724.5 µA, power
       4.420 against 4.408 mW, within 10% (the first sizing gave gm 8.906
       against 8.962 mS).
   * - C-6
     - low
     - ``settling.measure`` accepted a held run of exactly 17.51 ns, because
       10 + 7.51 rounds to just under 17.51.
     - The comparison carries the reach allowance.
     - ``tests/test_settling.py`` (just inside and just past both limits) and
       ``tests/test_settle_bench.py`` (the step read on synthetic waveforms of
       both signs, and a missing, empty or garbled waveform, which fails).
   * - C-7
     - low
     - The kT/C noise of a Monte Carlo sample took Cs from side weights that
       could be empty, of unequal count or negative, and had no test, so a
       factor of 2 in Cs passed.
     - Such weights are refused.
     - ``tests/test_loop_benches.py`` holds the noise against 4kT/(Cs·OSR)
       worked in the test within 1%, with unequal sides.
   * - C-8
     - low
     - ``spectrum.peak`` accepted a sweep whose last two points tie for the
       largest SNDR, which does not pass the peak.
     - Such a sweep is refused.
     - ``tests/test_spectrum.py``, with the band and signal edges each moved
       by one bin and the tone search's exclusion widened by one bin on
       either side.
   * - C-9
     - medium
     - Four figures had no second method: the error left by a late code
       change (the t_sel formula), the tone statistic, the switch resistance
       table and the switches' junction and overlap capacitance.
     - None needed. Each agrees with its second method.
     - The late code change left the settling budget with DR-23. The window
       formula that sizes the OTA, 100·exp(-7.51 ns/τ)%, is held within 2%
       by a single pole of 1 ns stepped at the φ2 edge in both signs, read
       through the settling bench's own measurement
       (``tests/test_settle_bench.py``). The plain per-sample loop
       gives the vectorized model's tones at -30 dBFS to 1e-12 dB
       (-96.387 and -108.113 dBFS, ``tests/test_loop_benches.py``). A direct
       ngspice point at ss and -40 °C is within 1% of the resistance table,
       and the kit's model cards give the junction and overlap capacitance
       within 0.3% (``tests/test_switches.py``).
