Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. The first table keeps the thirteen findings of that
review, with the fix that went into the plan and the test or run that covers each one. The second table keeps the
cases of a second review of the plan, which were found by reading and arithmetic and are checked here by the
shortest simulation that shows them.

A covering test marked *to come* does not exist yet, and its row stays on the pending list of the sign-off
configuration (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss and 4 GHz the line reaches 1.8 T. A binary band search locks on the alias D + tau_c = 1.5 T, and hop 4
       settles three times slower.
     - blocks calibration and settling at ss
     - The search steps upward from band 0 and stops at the first early band. D with all loads off stays five steps
       below the 4.8 GHz null at ss. The model applies D to the output history, so it can alias.
     - Upward search in surf_ctrl and its Icarus bench (exists). D with all loads off at ss, line bench (exists).
       Model cold starts at ss (to come).
   * - R2
     - At ss and 4.8 GHz the divider's ripple path to sample_en moves it next to the firing winc edge, so the
       detector fires on sample_en or twice.
     - blocks calibration at ss
     - sample_en is decoded from retimed states and retimed on the opposite output edge.
     - div8 with bbpd bench at ss, printing the gap from sample_en to the firing edge (exists; not yet a sign-off row).
   * - R3
     - An AND gate between winc and sample_en adds 8 to 25 ps before the StrongARM fires, which the trim parks as
       static error.
     - blocks static error at every corner
     - winc clocks the StrongARM directly, with no gate in the clock path. The data input is loaded like the clock
       path. The offset is measured and used when tau_c is sized. The plan put sample_en on a second series tail
       device. In the stage that left the tail charged between firings and moved the flip point to e = -2.5 ps, so
       the comparator now fires on every winc edge and sample_en gates the hold latch instead. This change to the
       detector has not had an independent review yet and is on the pending list.
     - bbpd offset sweep bench (exists); trim bench detector_sign at every corner (exists); chain static_error_ps
       (exists).
   * - R4
     - With K of 128 or more the trim makes no step in the chain run, so held codes pass the lock rows and a reversed
       late sense would pass.
     - lock rows don't measure the closed loop
     - A trim bench closes one transistor stage through its surf_ctrl in d_cosim. The chain checks every latched
       decision against the sign of e.
     - Rows trim_closure and detector_sign (trim bench exists). Planted fault that flips late (to come).
   * - R5
     - settle_cycles compared both polarities with one mean, so a 52 % duty never settles within 2 ps.
     - blocks settling
     - Each polarity is compared with its own final mean.
     - Measurement unit test with a decaying step and a 3 ps alternation, both orders, and a garbled input (exists).
   * - R6
     - The fine step at ss reaches 3.7 ps, and with the far code held the static error reaches 4.3 ps.
     - blocks static error at ss
     - The step budget includes cscale. The ss step is 2.5 ps at most, and the coarse cell grows to 24 units if the
       measured spread needs the range.
     - Line bench at tt, ss and ff with the decision recorded in the notes (exists). Window bench step_max_ps at every
       corner (to come).
   * - R7
     - The duty row at the band-search code with fine 16 can sit a whole coarse step from the null, past the late
       bound.
     - blocks duty cycle at ss
     - The duty row is taken at the code that band search and acquisition leave.
     - Duty bench at the null code that it finds on the stage, at tt, ss and ff (exists, fails at ss).
   * - R8
     - One edge grid fitted to both polarities counts duty distortion as jitter.
     - blocks jitter transfer as measured
     - The grid is fitted per polarity and the worse kept. A run with no input jitter gives self_pp_ps.
     - Measurement unit test, a 4 ps sinusoid with a 1 % duty error gives 4.0 ps (exists). Jitter bench at tt, ss
       and ff (exists, fails at ss).
   * - R9
     - The duty bench and the whole CI ran over the 30-minute aim on the plan's own rates.
     - degrades the CI aim
     - Duty seeds run in workers from a settled state, and CI logs the CPU time of each run.
     - CPU times of the chain and stage runs in the notes (exists); CI prints them. Each duty seed settles for 4
       cycles from zero, because a start from a saved state was no faster to settle (stage bench notes), and the
       duty bench takes about twice its CPU budget.
   * - R10
     - At ss and 4.8 GHz the null sits 3.6 steps from fine 0 in band 0, and the trim restarts every 224 cycles.
     - blocks calibration and range flag
     - End bands use fine 0 to 31. out_of_range is set near an end-band rail or after two restarts.
     - surf_ctrl Icarus bench with a null near an end rail (exists). Model logic bench at 5.6 and 2.8 GHz (to come).
   * - R11
     - Lock waited on four trim reversals at K of 128 or more, far over the 200-cycle relock row.
     - degrades relock and loss detection
     - Lock is qualified on four acquisition alternations, and loss on three tracking steps in one direction.
     - surf_ctrl Icarus bench, forced loss (exists). Model relock and frequency jump (to come).
   * - R12
     - A band hop from binary coarse bits switches unequal cells and moves D about 8 ps with an edge in flight.
     - degrades ramp phase
     - Coarse is seven equal thermometer cells from one register through matched drivers.
     - Thermometer coarse cells in delay_line (exists). Stage bench forcing each hop type at 16 phases (to come).
   * - R13
     - out_of_range held the end code forever after a frequency change.
     - blocks range flag
     - While out_of_range is set the search is retried every 4,096 logic cycles, and the flag clears on lock.
     - surf_ctrl Icarus bench (exists). Model frequency-change cases (to come).

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case below was checked against
the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - S1
     - A cold start at ss and 4.8 GHz from band 0 fine 16 places D past the null, where the weak path alone must pass
       the clock. The measured weak-path delay at ss is 124.6 ps (surf bench, schematic), longer than the 104 ps half
       period at 4.8 GHz, so the case holds for this surfing inverter.
     - blocks calibration at ss
     - Open. surf_ctrl can search upward from fine 0 in 8-unit steps (parameters SEARCH_START and SEARCH_UNITS), but
       that is not the default and steps of 4 units or less are not built. No transistor cold start has been run.
     - Listed on the pending list. Transistor cold start at ss and 4.8 GHz (to come).
   * - S2
     - Each trim step moves the hop clock by (1 − g')/g' times the change of D, 2.3 to 4 times as far, and no row
       sees it unless ramp_phase_ps is taken from clock edges at the far end of each hop.
     - hides a ramp-phase miss
     - Not built. The rule stands in the pending row of the model: ramp_phase_ps is taken from the far-end crossings
       of each hop, and the fine step is sized with the summed gain of four stages.
     - Model ramp scenarios (to come).
   * - S3
     - In bands 0 and 7 the trim used fine 0 to 31 without hopping, so normal drift reached a rail of an end band and
       flagged a loss where the next band held the same delay.
     - blocks ramp lock at the corners
     - Fixed in surf_ctrl. Band 0 hops up at fine 28 and band 7 hops down at fine 3 like every other band, and only
       band 0 fine 0 and band 7 fine 31 are range ends.
     - surf_ctrl bench cases drift_up_from_band_0 and drift_down_from_band_7, row ctrl_bench of the project's
       configuration (exists).
   * - S4
     - With 24-unit cells the search can stop one band above a null that lies below fine 0, and acquisition then
       stays at fine 0 with neither locked nor out_of_range.
     - blocks calibration
     - Fixed in surf_ctrl. Acquisition makes the same equal-load band hops as the trim, and 48 steps without lock
       count as a failed search.
     - surf_ctrl bench cases acquire_band_hop and no_convergence, row ctrl_bench (exists). The delay line was built
       with 24-unit cells.
   * - S5
     - Static error is signed off without detector mismatch. A 4-fin input pair has an offset sigma of 14 mV, about
       0.8 ps at ss, or 2.5 ps at 3 sigma, which with one fine step uses up the 4 ps limit.
     - blocks static error under mismatch
     - Open. The detector's input pair is still 4 fins. A fixed-seed mismatch run of the detector offset at each
       corner, added at 3 sigma to static_error_ps, is not built.
     - Listed on the pending list (to come).
