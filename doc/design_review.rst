Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it and reported only faults that they could show. The first table keeps the thirteen findings of that
review, with the fix that went into the plan and the test or run that covers each one. The second table keeps the
cases of a second review of the plan, which were found by reading and arithmetic and are checked here by the
shortest simulation that shows them. The third table keeps the findings of the review of the first transistor
chain, the fourth the findings of the review of the corners, the model and the logic, and the fifth those of the
review of the CI and line repairs.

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
       Model bench cold starts at 3.2, 4.0 and 4.8 GHz at every corner, calibration_failures 0, each stage locked
       within 0.15 D of the fundamental null (exists). Logic bench cold starts of four stages at tt, ss and ff
       (exists).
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
       the comparator now fires on every winc edge and sample_en gates the hold latch instead. The review of the
       first transistor chain tried this change and found that it holds, with its offset taken in the stage
       (finding T4 below).
     - bbpd offset sweep bench (exists); trim bench detector_sign at every corner (exists); chain static_error_ps
       (exists).
   * - R4
     - With K of 128 or more the trim makes no step in the chain run, so held codes pass the lock rows and a reversed
       late sense would pass.
     - lock rows don't measure the closed loop
     - A trim bench closes one transistor stage through its surf_ctrl in d_cosim. The chain checks every latched
       decision against the sign of e.
     - Rows trim_closure and detector_sign (trim bench exists). No planted fault flips late. The four planted
       faults are the oversized weak path, the swapped fine bits, the K clamp and the hop's wire estimate.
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
       corner (exists).
   * - R7
     - The duty row at the band-search code with fine 16 can sit a whole coarse step from the null, past the late
       bound.
     - blocks duty cycle at ss
     - The duty row is taken at the code that band search and acquisition leave.
     - Duty bench at the null code that it finds on the stage, at tt, ss and ff (exists, fails at ss).
   * - R8
     - One edge grid fitted to both polarities counts duty distortion as jitter.
     - blocks jitter transfer as measured
     - The grid is fitted per polarity and the worse kept. A run with no input jitter gives self_pp_ps (make jitter, by hand).
     - Measurement unit test, a 4 ps sinusoid with a 1 % duty error gives 4.0 ps (exists). Jitter bench at tt, ss
       and ff (exists, fails at ss).
   * - R9
     - The duty bench and the whole CI ran over the 30-minute aim on the plan's own rates.
     - degrades the CI aim
     - Duty seeds run in workers from a settled state, and CI logs the CPU time of each run.
     - CPU times of the chain and stage runs in the notes (exists); CI prints them. Each duty seed starts from zero
       and is measured from its first far-end edge over one divider period, because a start from a saved state was
       no faster to settle (stage bench notes). The duty bench runs over its CPU budget, within the whole CI's.
   * - R10
     - At ss and 4.8 GHz the null sits 3.6 steps from fine 0 in band 0, and the trim restarts every 224 cycles.
     - blocks calibration and range flag
     - End bands use fine 0 to 31. out_of_range is set near an end-band rail or after two restarts.
     - surf_ctrl Icarus bench with a null near an end rail (exists). Logic bench around the model with the detector
       offset at ±0.05 D at ss and 4.8 GHz, and at 5.6 GHz (ss) and 2.8 GHz (ff), which the line now covers, so those
       lock; its out-of-range cases take periods 10 % past the line's own range (exists). Model bench
       range_flag_errors 0 at every corner (exists).
   * - R11
     - Lock waited on four trim reversals at K of 128 or more, far over the 200-cycle relock row.
     - degrades relock and loss detection
     - Lock is qualified on four acquisition alternations, and loss on three tracking steps in one direction.
     - surf_ctrl Icarus bench, forced loss (exists). Model bench relock after a forced loss, a 4.8 to 3.2 GHz jump
       and a 1 µs stop, and both ramps with no loss of lock (exists). relock_cycles, a stretch row, reads 180, 110 and
       296 logic cycles at tt, ss and ff, because at ff the search climbs to band 4 fine 9 (open, relock_stretch).
       A band hop no longer counts towards the three steps, because at ff a hop moves D by half a step (logic seam
       note).
   * - R12
     - A band hop from binary coarse bits switches unequal cells and moves D about 8 ps with an edge in flight.
     - degrades ramp phase
     - Coarse is seven equal thermometer cells from one register through matched drivers.
     - Thermometer coarse cells in delay_line (exists). The model bench forces the band hop next to the 4 GHz null
       once each way after a stay at one code, the chain's own case, and gives the signed shift to the model
       (exists). The first hop after a stay shortened the edge in flight by 5.3, 14.1 and 3.2 ps at tt, ss and ff,
       because an off load cell's cap node rested at its leakage level. With followers on the off caps, coarse cells
       copied from f4 and f3 and f4's gate path copied from a coarse line's, the hop runs read under one fine step at
       every corner (runs by hand, the note on the model characterisation, section Band hop).
   * - R13
     - out_of_range held the end code forever after a frequency change.
     - blocks range flag
     - While out_of_range is set the search is retried every 4,096 logic cycles, and the flag clears on lock.
     - surf_ctrl Icarus bench (exists). Model bench case of 2.5 GHz for 20 µs then 4.0 GHz, and logic bench
       recovery from both ends of the range (exists). The line covers 2.5 GHz at every corner, so the flag stays
       clear there and the case checks the relock.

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
     - Partly fixed. surf_ctrl now searches upward from band 0 fine 0 in steps of 4 units with equal-load band
       hops (finding T2 below), and the weak path alone at ss is 107.8 ps with the band that 4.8 GHz uses (scratch run
       by hand on the resized surf_inv, schematic), still 3.8 ps over the half period. A cold start on transistors at
       ss and 4.81 GHz no longer meets the case, because the search never places D past the null.
     - surf_ctrl bench cases search_steps_3_10 and cold_start_ss_4ghz (exist). Transistor cold start at ss and
       4.81 GHz from all loads off, `make coldstart` (exists, locked when run once by hand).
   * - S2
     - Each trim step moves the hop clock by (1 − g')/g' times the change of D, 2.3 to 4 times as far, and no row
       sees it unless ramp_phase_ps is taken from clock edges at the far end of each hop.
     - hides a ramp-phase miss
     - ramp_phase_ps is taken at each hop's detector, like the static error, and the model prints hop4_wander_ps,
       the far end's wander with every trim acting (finding T8 below). The fine step is not resized.
     - Model bench ramp scenarios and hop4_wander_ps (exist).
   * - S3
     - In bands 0 and 7 the trim used fine 0 to 31 without hopping, so normal drift reached a rail of an end band and
       flagged a loss where the next band held the same delay.
     - blocks ramp lock at the corners
     - Fixed in surf_ctrl. Band 0 hops up from fine 29 and band 7 hops down from fine 2 like every other band, and
       only band 0 fine 0 and band 7 fine 31 are range ends.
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

Review of the first transistor chain
------------------------------------

The first transistor chain locked at tt and ff and lost an edge at every hop at ss. It was reviewed by reading its
netlists, benches and notes and by one-stage runs with input jitter at each corner. The figures in the last column
come from the transistor schematic and name their bench. "By hand" means the bench was run alone at that corner on
this revision of the blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - T1
     - The window and the held-edge lag follow surf_inv's own speed. At ss a held edge lags 97 ps and the
       −0.3·T/2 step loses an edge at every hop. At ff the window is 19.9 ps against 22 ps needed at 4 GHz.
     - blocks lock, settling and window margin
     - A share of every band-switched load sits on sout in place of the fixed gate load, and surf_inv's stacks are
       resized. The held-edge lag at the null is at most 0.59 T/2 at every corner from 3.2 to 4.8 GHz, and the
       chain keeps every edge through both steps at ss. The window now follows D but is 14 to 18 % of D, still
       short of 0.2 D plus a step (surfing window note, with the attempts).
     - Chain bench, hops locked and settling at tt, ss and ff (exists, met by hand). Window bench margin_pct at
       every corner (exists, open). One stage at slow-cold, recorded in the surfing window note (run once by hand).
   * - T2
     - The cold search starts at band 0 fine 16 and steps 24 units, about 18 steps past the ss null.
     - blocks calibration at ss
     - surf_ctrl searches from band 0 fine 0 in 4-unit steps, hopping bands at equal load.
     - surf_ctrl bench cases search_steps_3_10, search_steps_7_30 and cold_start_ss_4ghz (exist). A transistor cold
       start at ss and 4.81 GHz, `make coldstart`, locked two units below the null (run once by hand, the note on
       the corner runs). Model bench cold starts at every corner, and the logic bench's search cases (exist).
   * - T3
     - A hop up from fine 27 lands on fine 4 and the next step hops back. Every gate line has a 1-fin driver, so a
       coarse cell switches 2.7 times later than f3.
     - degrades the ramp row
     - Hops go up from fine 29 to fine 6 and down from fine 2 to fine 25. Each gate-line driver is sized to its own
       fin load. The coarse line still lags f4 and f3 by 6 to 13 ps (gate driver note).
     - surf_ctrl bench seam cases and the logic bench's seam cases at every corner (exist; two with a drift 400
       times the ramp's stand as listed misses with K of 256, logic_seam_fast_drift). Model bench first band hop
       each way, with its shift in the model (exists).
   * - T4
     - The offset given to the code pick came from a detector bench with equal edges, 0 ps at ss, while the flip
       in the stage lies between −1.6 and −0.2 ps.
     - blocks static error at ss
     - The window bench reads the offset from the comparator's own decisions in the stage, and runs 20 mismatch
       seeds of the detector with edges shaped to the stage's slopes. On the first detector that gave 4.47 ps
       (\|mean\| + 3 sigma) at tt and 7.02 ps at ss, above the static error row by itself.
     - Window bench offset_ps and offset_3sigma_ps at every corner (exists). The detector is not yet sized for its
       mismatch (listed on the pending list).
   * - T5
     - The line was read at the band ends only, so step_max missed the largest steps and two swapped fine bits
       would pass.
     - hides step and fine-bit faults
     - The window bench sweeps the whole band of 4 GHz and every band end.
     - Window bench step_max_ps at every corner (exists).
   * - T6
     - The chain and trim benches took 239 CPU minutes, at CI's limit on a 2-core machine.
     - blocks CI on a 2-core machine
     - The chain in CI is the two-run split, and the chain and trim benches find their code on the stage itself in
       about a minute instead of a line characterisation. CI prints each bench's CPU time and the total.
     - .ci/run's printed CPU total and the CPU time note (exist). The sign-off runs of this revision took 11878 and
       11820 CPU seconds (197 minutes) against 200 minutes, with 1 to 2 % to spare.
   * - T7
     - The g(s) bench drove win from two hand-loaded inverters and loaded sout with one capacitor.
     - hides window failures
     - g(s) is taken on the real stage, with win and winc from a delay line at the band in use and sout loaded by a
       second line's share, the detector, the divider and the hop buffer.
     - Window bench (exists).
   * - T8
     - A trim step moves a stage's output by ΔD(1 − g')/g', so hop 4's far end can wander by about 14 ps pk-pk, and
       no row sees it.
     - hides a datasheet figure
     - ramp_phase_ps is taken at each hop's detector, and the model prints hop4_wander_ps.
     - Model bench hop4_wander_ps, 13.6, 33.2 and 12.9 ps pk-pk at tt, ss and ff over 200 µs at a fixed
       temperature. The model's four stages are alike and dither in step, so the figure is the worst case of the
       four adding up (exists).
   * - T9
     - The delay line netlist was written by a generator as 533 flat lines.
     - style
     - spice/delay_line.sp is written by hand with a load cell, a gate-line driver and a coarse cell subcircuit,
       and the generator is gone.
     - Reading.
   * - T10
     - One stage at ss passed 3.6 of 4 ps pk-pk at 500 MHz, a slope near 0.55.
     - blocks jitter transfer at ss
     - Fixed by T1 and T11. The stage now passes 2.65, 2.78 and 2.66 ps pk-pk at tt, ss and ff (g' 0.28, 0.30 and
       0.28, jitter bench by hand).
     - Jitter bench at every corner (exists, met by hand).
   * - T11
     - The far end of a hop rose in 56 ps at ss and reached 0.639 V, and sout swung 0.08 to 0.58 V.
     - degrades jitter, ripple and lock margins at ss
     - The hop buffer is a four-inverter taper with 6 fins a side on sout. The far end rises in 12.2 ps at ss and
       reaches both rails, and sout reaches within 0.3 % of both rails at ss and 4 GHz.
     - Chain bench and the stage benches print the far-end and sout edge times and swings (exist); hop bench
       (`make hop`) at every corner, recorded in the hop buffer note.

Review of the corners, the model and the logic
----------------------------------------------

The landings that made every corner, the model and the logic bench were reviewed by reading the netlists, benches,
notes and pending list, by a clean-clone run of ``.ci/run`` with an empty HOME, and by runs by hand outside the
project's benches. A second reader worked the fixes through by arithmetic before they went into the plan, and
changed five of them. "Next" means that the covering test or run comes with a later revision and
its item stands on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - U1
     - margin_pct reads 8.94, 9.35 and 7.85 % of D at tt, ss and ff against 10. W is about g' times the span of
       held arrivals, and the deepest held edge must reach the rail inside the half period.
     - binding row missed at every corner
     - Open. A stronger weak path with slvt window devices (g' 0.31 to 0.43) lowered margin_pct to 5.85 to 6.59 %.
       At ff and 3.2 GHz the half period is not the limit: W follows g(0), and a held edge reaches the rail 31 ps
       early. A heavier sout graded by the code widens W at ff (4 fF read 10.64 %) but breaks the swing and the
       jitter row at ss. Not yet shown out of reach.
     - Window bench margin_pct at every corner (exists, unmet, printed). The attempt at a larger g' and the
       analysis at ff and 3.2 GHz are in the note on the surfing window that follows D.
   * - U2
     - ramp_phase reads 6.61 ps at ss, because e steps by 5.2 ps at the f3 carry (band 0 fine 23 to 24) against
       about 2.2 ps elsewhere. The line bench's step figure reads D alone.
     - binding row missed at ss
     - Fixed. Every fine bit loads n2 to n5 alone, with f3 and f4 keeping their units on sout, a fixed 1.2 fF on
       winc sets τ_c, and each coarse cell keeps one unit on winc and none on win. The largest step of e is
       1.21, 1.21 and 1.17 times the mean at tt, ss and ff, and ramp_phase reads 3.37, 3.84 and 2.86 ps
       (model). The lines tried on the way, two of which broke the ramp at band hops, are in the note on the f3
       carry.
     - Window bench error_step_max_ps and error_step_mean_ps at every corner (exists). Model bench ramp_phase_ps at
       every corner (exists).
   * - U3
     - static_error_ps is signed, and its row held only a maximum, so −5 ps would have passed.
     - gate hole
     - The row and its doubled-wire twin are ±4 ps in the locked limits.
     - Sign-off rows static_error and static_error_wire2x (exist).
   * - U4
     - The detector's mismatch offset, \|mean\| + 3σ over 20 seeds, is 3.99, 5.01 and 3.39 ps, and with a fine step
       the static error at 3σ can reach about 7.6 ps at ss.
     - static error under mismatch
     - Open. Pairs of 24, 16 and 12 fins were tried. 24 fins met static_error_mismatch at every corner but broke the
       duty row at ss and ff, 12 fins broke it at ff, and 16 fins moved the tt code to one where model_agreement
       failed. The 4-fin pair stays until the stage's duty is balanced (U12).
     - Chain bench static_error_3sigma_ps at every corner, stretch row static_error_mismatch (exists).
   * - U5
     - ``.ci/run`` printed 15,134 CPU seconds and took 46 minutes on one 8-core host, so on 2 cores it would pass
       CI's 120 minutes.
     - blocks every landing on a 2-core host
     - The doubled-wire rows run at one corner each, the first null probe runs 5 cycles, the duty seeds and the
       ripple runs take 2 ps steps, the trim bench clocks its logic's reset and register writes itself, the
       window bench leaves the detector seeds to the chain bench, the jitter bench runs its jittered stage
       alone at 2 ps, the null probes near the null run 6 cycles and extrapolate e, and the line has 13 load cells
       fewer of 77. Each cut is recorded with its figures in the CPU note, with the host ratio from whole runs
       of commit 37aeefe.
     - ``.ci/run``'s printed total against 8,400 s, and the CPU note (exist).
   * - U6
     - The trim bench's source was a 16-fin inverter, so its start lay 3.2 steps below its own null, and 4.15 with
       the real hop buffer (18 decisions).
     - row measured from a start it doesn't define
     - Fixed. The trim bench drives hop 0 through the hop buffer, reads the detector at the null search's code when it
       lies within 1 ps of e = 0, starts exactly four steps below the first code that reads early, and fails
       otherwise.
     - Trim bench decisions_to_lock at every corner (exists).
   * - U7
     - A one-step sine of D at 0.1 to 0.3 MHz makes a stage at ss take three trim steps one way, a false loss of
       lock that restarts the search from all loads off.
     - false loss of lock
     - Fixed. A loss is a trim run of more than 16 fine steps one way (RUN_LIMIT, above the 14 that 4.8 to 4.3 GHz
       gives at ff and the 8 of a two-step sine at ss) or a push past an end rail. No stage loses lock through one-
       and two-step D sines from 0.1 to 1 MHz, the 5 % supply ramp, the temperature ramp or 4.8 to 4.3 GHz, and
       every stage flags 4.8 to 3.2 GHz (model). A large frequency rise can leave a stage dithering past T/2 with
       no loss flagged, so a change beyond the tracked step (the datasheet's Operation section) takes a restart
       through CTRL.
     - Model bench tracking, jump, stop and frequency scenarios and logic bench cases at tt, ss and ff (exist;
       pending relock_frequency_rise).
   * - U8
     - Relock climbs from all loads off and takes 296 logic cycles at ff against 200.
     - stretch row missed at ff
     - Fixed in the logic. After a loss the search restarts one band below the code held at the loss, a loss is no
       longer a failed search, and a relock whose first position reads early or that reaches a range end falls back
       to the cold search. After 4.8 to 3.2 GHz relock takes 156, 112 and 204 cycles onto the fundamental null
       (model); the row's worst case is a frequency rise with no loss flagged.
     - Model bench relock_cycles and relock_null_failures at every corner (exist, pending relock_stretch).
   * - U9
     - The first band hop after a stay moves the edge in flight by 5.25, 14.13 and 3.22 ps at tt, ss and ff,
       because an off cell's cap node rests at its leakage level.
     - one-cycle phase hit at every band hop
     - Each line node's off caps follow that node through one inverter fed from the node before, a coarse cell
       copies f4 and f3 node by node, and f4's gate path copies a coarse line's. On the line with the fine bits on the
       middle nodes the hop up read 10.40, 17.23 and 5.56 ps, and with the followers its largest shift reads under one
       fine step at tt, ss and ff.
     - Model bench hop_excursion_ps at every corner (exists).
   * - U10
     - The settling run's stand-ins move with the time step, and model_agreement at tt takes most of its error
       from them.
     - agreement row rests on unconverged stand-ins
     - Fixed. Every stage of the stand-in line switched on a threshold about 0.1 ps wide, which the solver never
       resolved, so D followed the time grid. The thresholds are now about 1 ps wide and the stage pulls in
       proportion to its target. The step response moves by at most 0.48, 0.34 and 0.50 ps between 1 and 0.5 ps
       steps, and the settling run steps at cycles 20 and 70, after hop 4 has settled.
     - ``make chain-settle-steps`` at each corner, recorded; chain bench model_agreement (exists, pending
       settling_standin_hop1).
   * - U11
     - Hop 4's far end wanders 13.6, 33.2 and 12.9 ps pk-pk in lock (model), and no row covers it.
     - datasheet figure
     - Next. Given in the datasheet with its cause; a finer step cuts it once the specification stands.
     - Model bench hop4_wander_ps (exists); the datasheet (next, pending datasheet).
   * - U12
     - duty_cycle reads 2.78, 2.73 and 2.81 % against 3 from 20 seeds, and the nominal far-end duty sits at 51.1 %
       at tt.
     - binding row met with little margin
     - Open. Most of the spread comes from the hop buffer's input stage on the slow sout edges. A taper skewed stage
       against stage read 50.03, 50.00 and 50.05 % at tt, ss and ff (duty bench by hand), but its input stage drives
       66 fins in place of 24, so the buffer's delay follows each sout edge, and model_agreement read 21.01 % at tt
       and 28.60 % at ss (chain bench by hand). The old buffer was kept.
     - Duty bench nominal_duty_pct at every corner (exists, pending duty_nominal_skew).
   * - U13
     - ``make chain`` pairs hop and source crossings by index from t = 0, so it prints hop delays of −38 to
       −342 ps, and its first step comes before hop 4 has settled.
     - misleading figures in a recorded run
     - Fixed. Each hop crossing is paired with the source crossing of the causing direction that lies within half a
       period of the hop's measured latency, start-up pulses drop out, and the edge count follows the same pairing.
       The first step comes at cycle 40, when hop 4 has drifted 0.009 to 0.025 ps over the 8 cycles before it. The
       sign-off chain bench's settle measurement shared the pairing by index and now pairs by cause too.
     - ``make chain`` and ``make chain-agreement`` at tt, ss and ff, recorded (the notes on the corner runs and on
       the model's agreement).
   * - U14
     - The datasheet named no hop 0 drive and claimed ff period steps the transistor stage loses.
     - false statement
     - Fixed. The conditions name the drive; the step reads 10.0 % either way from 4.0 GHz and up from 4.8 GHz.
     - Datasheet.
   * - U15
     - duty_cycle at ff lies 0.085 % under its limit over 500 seeds (2.915 %).
     - binding row with no margin
     - Open. Four centring attempts broke model_agreement, which fails one code off the null at ss.
     - Pending duty_cycle_ff_margin, model_agreement_neighbour_code.

Review of the CI and line repairs
---------------------------------

The landings that balanced the line in e, kept the detector's pair and cut the benches were reviewed by reading the
netlists, benches, notes and pending list and by a clean-clone run of ``.ci/run``. A second reader worked the graded
share through by arithmetic and changed the fix of W3 (X1 to X5). Every figure below is from the schematic and names
its bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - W1
     - The CPU budget named a host, so it could be neither met nor missed.
     - a bar that can't be judged
     - Fixed. The printed total of the whole ``.ci/run`` stays under 12,000 CPU seconds on the host that runs it,
       the flow, the noise bench and the second g(s) sweeps included.
     - ``.ci/run``'s printed CPU total (exists).
   * - W2
     - The relock case "2.5 GHz for 20 µs, then 4 GHz" reads 4748 logic cycles at tt, not traced.
     - relock stretch row
     - Traced (the note on the relock after 2.5 GHz). Stage 3 searched on stage 2's output while stage 2 still
       held its 2.5 GHz code, failed its acquisition, and because a loss of lock counts as the first failed search
       it set out_of_range at 4 GHz and waited 4096 cycles. Not mended yet: the mend is in the loss-of-lock rule
       (652 cycles at tt on a copy of the logic that does not count the loss).
     - Model bench relock_cycles_<case> for every case that loses lock, a ``#`` line for every case that does not,
       and ``relock_trace.txt`` (exists, pending relock_stretch).
   * - W3
     - window_margin reads 8.56, 9.19 and 7.84 % of D against 10.
     - the one binding row missed
     - Out of reach with this surfing inverter. Read with the finishing condition and a sweep at the fastest clock
       of each band, the line reads 5.63, 8.56 and 7.84 % at ss, tt and ff. The best graded share (N4) read 7.96,
       7.59 and 7.96 % but failed trim_closure at ff and model_agreement at ss in CI, so it was not kept. Both ends
       of the range stop near 9 % where the slope's end meets the finish end (9.0 % at ss and 4.8 GHz, 9.2 % at ff
       and 3.2 GHz). Thirteen lines are recorded in the note on the surfing window that follows D.
     - Window bench margin_pct at every corner (exists, unmet, printed, pending window_margin).
   * - X1
     - Band 1 carries the worst ss clock, and band 0 has no load to spare.
     - grading aimed at the wrong bands
     - Tried with the reading of X2, not kept. The best line kept band 1 at four units, because a heavier band 1
       stopped held edges finishing at ss and 3.6 GHz, grew bands 2 to 5 to 5, 5, 6 and 8 units, and cut f4's
       share to one unit, because its three units stopped held edges finishing at ss and 4.8 GHz. In CI it broke
       trim_closure at ff (22 decisions) and model_agreement at ss (25.15 %).
     - Window bench at every corner and clock (exists).
   * - X2
     - g' alone at the deep end and one g(s) a band can't see a held edge that fails to finish.
     - an optimistic margin
     - Fixed. The interval ends where held edges stop coming within 5 % of the rail before the next input edge,
       each band is swept again at its fastest clock, and the swing at the best code is printed.
     - Window bench s_lo (slope or finish) per sweep, sout_rail_gap_pct, and the window tests of the finish end
       (exist).
   * - X3
     - τ_c does not follow a graded share, so the trim would hold a code off the window centre.
     - margin met at a code the trim never holds
     - Tried with the graded share, not kept. Its graded cells put two units on winc where they had one, and
       null_margin_pct (stretch) read 6.72, 7.40 and 4.90 % at ss, tt and ff, against 2.51, 7.16 and 3.29 on the
       line that is kept.
     - Window bench null_margin_pct at the pick rule's code (exists, pending null_margin_stretch).
   * - X4
     - A null in a band overlap can be held in either band, with different loads on sout.
     - window depends on the search history
     - Printed. The other band's code is read on its own sweeps where the bench has them.
     - Window bench null_margin_overlap_pct and a ``#`` line for each overlap (exists).
   * - X5
     - The flow, the noise bench and the per-clock sweeps could take CI over 12,000 CPU seconds.
     - CI that doesn't land
     - One sweep more a band at most, at its fastest clock (40 to 80 CPU seconds more a corner).
     - ``.ci/run``'s printed CPU total (exists).

