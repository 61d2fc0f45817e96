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
block is built. Their arithmetic was recomputed and holds. So far only the DAC
array is built (the unit capacitor sized from kT/C and the kit's MIM data, the
gdstk layout of 62 units in a dummy ring, and the ``mc`` bench that measures
the 62 extracted weights and prints the worse side's sigma over mean). Where a
test belongs to a later block, the last column says so.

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
     - Not built yet. It comes with the OTA settling bench, whose tests must
       read single poles of τ = 1.0 ns and 1.2 ns as 6.9 ns (pass) and
       8.3 ns (fail), and whose run records the settling figure of the
       ``halved_input_pair`` copy.
   * - DR-2
     - high
     - An NMOS-only shifter passes a high only to about 0.83 V at ss, -40 °C
       and 1.62 V, so its restorers switch late or never and the delay
       reaches 12 ns against 7.8 ns.
     - The shifter uses CMOS transmission gates driven by the pointer bits
       and their complements, with buffers after the third and fifth stages
       (about 1.1 ns with the same loads). This departs from the reference
       paper's NMOS shifter, which the statement of work does not require.
     - Not built yet. It comes with the selection logic, as ``pdwa_delay``
       and ``pdwa_function`` on the extracted cell at ss and -40 °C.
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
     - Not built yet. It comes with the OTA and its fault entry, as
       signoff's ``faults`` check and the faulty copy's input pair width
       read from the LVS device list.
   * - DR-4
     - high
     - At 32768 points the largest in-band bin is mostly noise, so even an
       ideal DAC read only 7.8 dB under DWA and the 10 dB row could not be
       met by any design.
     - The tone bench uses 131072 points and averages the power spectra of
       the eight mismatch draws bin by bin before the largest bin is taken.
     - Not built yet. It comes with the behavioural loop and its tone bench,
       whose tests must show an ideal DAC at least 13 dB under DWA, a margin
       that agrees within 1 dB between 2^17 and 2^18 points, and a -100 dBFS
       tone over a -120 dBFS floor returned within 0.5 dB.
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
     - Not built yet. It comes once every bench exists, as a whole
       ``signoff run`` pinned to two cores that must end under 50 minutes,
       with each bench's time read from its log.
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
     - Not built yet. It comes with the switches and the settling bench, as
       settling at ss and -40 °C with steps of both signs and a sizing test
       of each switch's RC over its signal range at every corner.
   * - DR-7
     - medium
     - An input offset sigma of about 2.9 mV times a gain of 200 drives about
       30% of Monte Carlo samples out of the ±0.6 V output range in an
       open-loop bench, where their gain collapses.
     - The gain is measured with the DC loop closed through a very large
       resistance and the AC loop open.
     - Not built yet. It comes with the OTA gain bench, where a 5 mV input
       offset source must move the measured gain by less than 5%.
   * - DR-8
     - medium
     - The settling band is about ±97 µV wide, while ngspice's default reltol
       of 1e-3 accepts errors of about 0.8 mV on a 0.81 V node.
     - The settling deck runs with reltol 1e-6, small vntol and chgtol, and a
       maximum step of 10 ps over φ2.
     - Not built yet. It comes with the settling bench, where an RC deck
       through the same options must read 6.91τ within 1%, and a rerun at ten
       times tighter reltol must move the figure by less than 0.05 ns.
   * - DR-9
     - medium
     - A ripple adder whose carry out feeds its own carry in holds its last
       carry, so with y toggling between 0 and 31 the pointer never held 31
       for a rising edge and the delay bench missed the shifted legs.
     - A carry-select adder computes ptr + y' and ptr + y' + 1 and takes the
       second on carry out, with no loop. The delay bench prints the pointer
       at each timed edge and fails unless both edges were taken at 31.
     - Not built yet. It comes with the selection logic, as a directed
       function case from reset (y = 31, 0, 31, 0) with the pointer register
       read back.
   * - DR-10
     - medium
     - A NaN weight or a missing gain made ``peak_ok`` print 0, so 36 good
       samples of 40 still passed the 0.9 mean, and Python's max over a sweep
       with a NaN depended on where the NaN stood.
     - Every measurement refuses a missing, unparsed or non-finite input, and
       the bench exits non-zero.
     - Partly. The weight and sigma code of the ``mc`` bench refuses a
       missing, NaN or garbled value, with tests in
       ``tests/test_weights.py``. The loop part is not built yet and comes
       with the behavioural loop, where a NaN gain and a NaN at the first and
       last sweep points must each raise, and a run with one sample's weights
       removed must end in SIGNOFF FAIL.
   * - DR-11
     - low
     - The code y = 31 has no 1-to-0 transition inside 31 bits and encoded
       as 0, so an inversion cycle gave y' = 1 instead of 30, and a loop
       stimulus near -2 dBFS never contains 0 or 31 to show it.
     - The transition detector pads the code with a 1 below bit 0 and a 0
       above bit 30.
     - Not built yet. It comes with the selection logic, as directed function
       cases with y = 31 and y = 0 on both inversion cycles, from pointers 0,
       5 and 31.
   * - DR-12
     - low
     - At ss, 125 °C and high capacitance the input pair alone needs about
       1.57 mW, a folded cascode 2.6 mW or more, and a telescopic stage
       leaves its tail about 20 mV at ss and -40 °C.
     - The power budget is stated at the worst-corner load, and the sizing
       reports the best power of each topology. The stretch row is not eased
       and gates nothing.
     - Not built yet. It comes with the OTA sizing, whose report at ss and
       125 °C must give gm, Id and power within 10% of a hand calculation.
   * - SR-1
     - high
     - The settling bench times from the φ2 edge without the latch and driver
       delay to the DAC switches (about 0.6 ns at ss), so with a 1.07 ns time
       constant it reads 0.09% where the integrator is left with 0.16%.
     - The settling bench must switch the DAC bits from the previous code to
       the new one after the φ2-to-``sel`` delay of the extracted logic at the
       same corner, with the real switch gates as its load.
     - Not built yet. It comes with the settling bench and the extracted
       selection logic.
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
     - Not built yet. It comes with the selection logic's function bench.
