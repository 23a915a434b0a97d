# crasurf

crasurf is a forwarded-clock repeater for a many-tile accelerator die on ASAP7. Four surfing stages carry a 3.2 to
4.8 GHz clock across four wire hops, and every hop attenuates fast input jitter. Each stage is a self-timed DLL. Its
own output, delayed by a trimmed inverter line D, opens the window that the next input edge is measured against, so
an early edge is held and a late one is passed at the fast delay. The technique follows "A Jitter Attenuating Timing
Chain" (ASYNC 2007), slides Surfing Inverter and Surfing DLL.

The design is pre-layout, on the kit's low-threshold FinFET models at 0.7 V ±5% and −40 to 125 °C.

## Block diagram

```
 source -- hop 0 --> [stage 1] -- hop 1 --> [stage 2] -- hop 2 --> [stage 3] -- hop 3 --> [stage 4] -- hop 4 --> receiver

 stage k
            +----------+ sout +------------+
 in ------->| surf_inv |--+-->| hop_buffer |--> hop k (5 x RC)
       +--->|          |  |   +------------+
   win |    +----------+  +-->+------------+ win, winc        coarse[2:0], fine[4:0]
       +--------------------- | delay_line |<----------------------------+
                          |   +------------+                             |
                          +-->+------+ clk_logic, sample_en      +-----------+
                          |   | div8 |-------------------------->| surf_ctrl |
                          |   +------+             |             |   (SV)    |
                          +-->+------+<------------+ winc        +-----------+
                              | bbpd |-- late -------------------->^
                              +------+
```

| block | file | what it is |
|---|---|---|
| surf_inv | spice/surf_inv.sp | static surfing inverter: an always-on weak inverter and strong stacks enabled by win, loaded by the line's band-switched share on sout |
| delay_line | spice/delay_line.sp | six loaded inverters from sout to win, one more to winc, 3-bit coarse band (seven thermometer cells) and 5-bit fine load code, with a share of every band-switched load on sout |
| bbpd | spice/bbpd.sp | StrongARM detector clocked by winc directly, whose hold latch takes a decision on late only while sample_en is high |
| div8 | spice/div8.sp | TSPC divide-by-8 that makes clk_logic and the retimed sample_en |
| hop_buffer | spice/hop_buffer.sp | four-inverter taper driving the hop, 6 fins a side on sout |
| hop_wire, surf_stage, surf_chain | spice/ | the hop RC and the levels above the leaf blocks |
| surf_ctrl | rtl/surf_ctrl.sv | band search, acquisition, drift trim, lock and range flags, register block |

## Results

Every figure below comes from the transistor schematic (no layout is drawn on ASAP7) unless it says otherwise, and
names the run that made it. Rows that are not met yet are on the pending list, signoff/pending.

### Chain and loop

The chain bench (`benches/chain.sh`) is the specification's two-run split, because the whole four-hop transistor
chain takes 27 to 31 CPU minutes a corner. A settling run, with the delay line and divider behavioural and fitted to
one transistor stage at the same corner and code, gives settle_cycles. Ten reference cycles of the whole transistor
chain, started in lock at the same codes, give hops_locked, static_error_ps and power_mw. Each figure is printed with
a line that names its run, and the split is described in the note on the two-run chain split. The whole transistor
chain with both steps stays a make target (`make chain`).

The table below comes from the whole transistor chain as run by `signoff run signoff/crasurf.toml` in CI before the
split, and the trim figures from the trim bench (`benches/trim.sh`) in the same run. Both are transistor schematics.
The trim bench closes one transistor stage through surf_ctrl in Icarus. The split's own figures, from runs by hand,
are in the note on the two-run chain split.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| lock_typical, hops locked | 4 | 4 | | |
| lock, hops locked | 4 | 4 | 0 (open) | 4 |
| settling, hop 4 cycles after either step | 40 | 12 | not settled (open) | 13 |
| static_error, mean detector error of the worst hop (ps) | ±4 | −1.53 | −3.32 | −1.33 |
| power of the four stages (mW) | 2.0 | 0.54 | | |
| with every wire capacitance doubled (tt) | | 0 locked, edges lost, static error −3.57 ps, 0.77 mW | | |
| trim_closure, decisions to lock from four steps off | 1 to 16 | 14 | 14 | 12 |
| detector_sign, wrong decisions | 0 | 0 | 0 | 0 |

### Blocks

The block figures come from the characterisation that the chain bench runs at each corner in the same CI run (line,
surf and pd benches, schematic). D is measured with the line driven by a surfing inverter and loaded by the stage's
own window gates and detector.

| figure | tt | ss | ff |
|---|---|---|---|
| D with all loads off (ps) | 49.3 | 66.1 | 37.7 |
| D with all loads on (ps) | 319.8 | 478.4 | 220.6 |
| least band overlap (ps) | 9.5 | 12.7 | 7.0 |
| g' at the operating point (worse edge) | 0.274 | 0.276 | 0.282 |
| surfing window W (ps, share of D) | 24.1 (22.5 %) | 31.0 (28.9 %) | 19.9 (18.6 %) |
| weak path alone (ps) | 100.5 | 133.6 | 78.3 |
| detector offset on equal edges (ps) | 0.008 | 0.000 | 0.013 |

The far end of a hop is measured by `make hop` (buffer, one hop and the next stage's input at 4.8 GHz, by hand at
each corner). Its 20 to 80% edge times and levels are recorded in the hop buffer sizing note.

The fine step over the whole fine range of band 0 is measured by `make line` (all 50 codes) and recorded in the
delay line notes, which also hold the choice of 24-unit coarse cells. The window falls short of 0.2 D plus a step at
ff, and the weak path alone is slower than the 104 ps half period of 4.8 GHz at ss. Both stand on the pending list.
At ss every hop loses the edge after the early phase step. The stage parks at s = −79 ps there, so a held edge
lags its input by about 97 ps, more than the 87.5 ps that a −0.3·T/2 step leaves before the next edge. The same
loss appears at tt with doubled wire loads. A hop that has lost an edge counts as not settled, so the settling row
is open at ss for the same cause.

### One stage

The stage figures come from the jitter, ripple and duty benches run by hand, one corner at a time
(`CORNER=ss bash benches/jitter.sh` and so on), on the transistor schematic of this revision. Each bench finds the
stage's detector null itself and holds that code, and the stage runs behind hop 0 with the next stage's input
behind hop 1. The benches and their measurements are described in the stage bench notes.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| null code found by the bench (band, fine) | | 1, 18 | 0, 21 | 2, 25 |
| jitter_transfer, far-end jitter for 4 ps pk-pk at 500 MHz (ps pk-pk) | 3.2 | 2.87 | 3.79 (open) | 2.58 |
| slope g' implied by the jitter gain | 0.20 to 0.30 | 0.31 | 0.56 | 0.27 |
| self-made jitter of the noiseless run (ps pk-pk, not a random jitter) | | 0.08 | 0.01 | 0.02 |
| supply_ripple, jitter added by 20 mV pk-pk at 500 MHz (ps pk-pk) | 10 | not run | 8.48 | not run |
| duty_cycle, distance of mean ± 3σ from 50% over 20 seeds (%) | 3 | 2.64 | 7.0 (open) | 2.29 |
| with every wire capacitance doubled: jitter, ripple (ps pk-pk) | 3.2, 10 | 3.35, not run | not run, 10.12 | not run |

The ss jitter repeats finding T10 of the design review, and the ss duty loses 3.3% in the hop buffer (both in
doc/notes). The fixes are in the blocks. The doubled-wire rows are stretch rows. There the null codes were band 1
fine 8 at tt and band 0 fine 9 at ss, each 1.3 to 2.1 ps from e = 0 because a fine step there moves e by 4 to 5 ps.

The figures above are of the first design. Since that run the fixed gate load on sout has been replaced by a share
of the delay line's band-switched load, so the window, the held-edge lag and the window centre follow D. On one
stage in its own loop the window is now 14% to 18% of D at every corner from 3.2 to 4.8 GHz, still short of 0.2 D
plus a step, and the held-edge lag at the null is at most 0.59 T/2 (the note Surfing window that follows D). The
chain has not been rerun on these blocks.

## Using it

You need the machine's tools: ngspice 45 with the ASAP7 models under PDK_ROOT, Icarus Verilog, Yosys, g++ and make,
and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/crasurf.toml` whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on the pending list.

Two commands do all the set-up on a fresh machine:

```
make chain     # builds the measurement tool and runs the whole transistor chain at tt (CORNER=ss or ff for the others)
make test      # builds and runs the unit tests of the measurements and the logic
```

| target | what it runs |
|---|---|
| make chain | benches/chain_full.sh: block characterisation, code pick, the whole four-hop transistor chain with two phase steps (about 30 CPU minutes) |
| make chain-split | benches/chain.sh, the chain bench of sign-off: characterisation, code pick, fit run, settling run and ten transistor reference cycles |
| make chain-stepcheck | benches/chain_stepcheck.sh: after make chain-split, the transistor chain through the first step against the settling run |
| make trim | benches/trim.sh: one transistor stage closed through surf_ctrl in Icarus (d_cosim) |
| make window | benches/window.sh: D over the band in use and the band ends, g(s) of the real stage, surfing bounds and margins at five frequencies, the detector offset in the stage and over 20 mismatch seeds, one stage through both source steps at 3.2 and 4.8 GHz, forced band hops |
| make chain-behavioural | benches/behavioural.sh: the chain with behavioural stand-ins; SWAP="surf_inv bbpd" puts transistor blocks in |
| make line, surf, pd, div, hop | block benches: D against code, g(s), detector offset, divider timing, hop far-end edge |
| make jitter | benches/jitter.sh: one transistor stage at its detector null between hop 0 and the next stage, with and without 4 ps pk-pk input jitter at 500 MHz |
| make ripple | benches/ripple.sh: the same stage with and without 20 mV pk-pk at 500 MHz on its own supply, at two ripple phases |
| make duty | benches/duty.sh: the same stage under 20 fixed mismatch seeds in four workers, far-end duty cycle |
| make signoff | the whole sign-off run |

Runs by hand write into build/run/BENCH/CORNER. Under signoff the benches use the header and netlist that signoff
gives them.

## Plots

Both plots come from the chain bench folders of the sign-off run in CI (schematic) and are drawn by `make plots`,
which reads build/signoff/crasurf/spec/chain after a `make signoff` and needs matplotlib from PyPI. The lock plot
below is from the whole transistor chain of the sign-off run before the split. `make plots` now draws it from the
settling run, whose delay line and divider are behavioural, and its title says so.

![D against code at tt, ss and ff](doc/plots/tuning.png)

![Hop phases of the four-hop chain through the two source steps at tt](doc/plots/lock.png)

The first cycles of the lock plot are the start from all nodes at zero, before the first source step.

## Documents

- doc/design_review.rst: the design review of the plan, with the test or run that covers each finding.
- doc/notes/: one note for each design failure met, with its cause and fix, and the block notes.
