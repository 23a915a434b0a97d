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
| surf_inv | spice/surf_inv.sp | static surfing inverter: an always-on weak inverter and strong stacks enabled by win |
| delay_line | spice/delay_line.sp | six loaded inverters from sout to win, one more to winc, 3-bit coarse band (seven thermometer cells) and 5-bit fine load code |
| bbpd | spice/bbpd.sp | StrongARM detector clocked by winc directly, whose hold latch takes a decision on late only while sample_en is high |
| div8 | spice/div8.sp | TSPC divide-by-8 that makes clk_logic and the retimed sample_en |
| hop_buffer | spice/hop_buffer.sp | two-inverter taper driving the hop |
| hop_wire, surf_stage, surf_chain | spice/ | the hop RC and the levels above the leaf blocks |
| surf_ctrl | rtl/surf_ctrl.sv | band search, acquisition, drift trim, lock and range flags, register block |

## Results

Every figure below comes from the transistor schematic (no layout is drawn on ASAP7) unless it says otherwise, and
names the run that made it. Rows that are not met yet are on the pending list, signoff/pending.

### Chain and loop

The chain figures come from the chain bench (`benches/chain.sh`) as run by `signoff run signoff/crasurf.toml` in CI,
and the trim figures from the trim bench (`benches/trim.sh`) in the same run. Both are transistor schematics. The
trim bench closes one transistor stage through surf_ctrl in Icarus.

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

The fine step over the whole fine range of band 0 is measured by `make line` (all 50 codes) and recorded in the
delay line notes, which also hold the choice of 24-unit coarse cells. The window falls short of 0.2 D plus a step at
ff, and the weak path alone is slower than the 104 ps half period of 4.8 GHz at ss. Both stand on the pending list.
At ss every hop loses the edge after the early phase step. The stage parks at s = −79 ps there, so a held edge
lags its input by about 97 ps, more than the 87.5 ps that a −0.3·T/2 step leaves before the next edge. The same
loss appears at tt with doubled wire loads. A hop that has lost an edge counts as not settled, so the settling row
is open at ss for the same cause.

## Using it

You need the machine's tools: ngspice 45 with the ASAP7 models under PDK_ROOT, Icarus Verilog, Yosys, g++ and make,
and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/crasurf.toml` whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on the pending list.

Two commands do all the set-up on a fresh machine:

```
make chain     # builds the measurement tool and runs the transistor chain at tt (CORNER=ss or ff for the others)
make test      # builds and runs the unit tests of the measurements and the logic
```

| target | what it runs |
|---|---|
| make chain | benches/chain.sh: block characterisation, code pick, the four-hop transistor chain with two phase steps |
| make trim | benches/trim.sh: one transistor stage closed through surf_ctrl in Icarus (d_cosim) |
| make window | benches/window.sh: D over the band in use and the band ends, g(s) of the real stage, surfing bounds and margins at five frequencies, the detector offset in the stage and over 20 mismatch seeds, one stage through both source steps at 3.2 and 4.8 GHz, forced band hops |
| make chain-behavioural | benches/behavioural.sh: the chain with behavioural stand-ins; SWAP="surf_inv bbpd" puts transistor blocks in |
| make line, surf, pd, div | block benches: D against code, g(s), detector offset, divider timing |
| make signoff | the whole sign-off run |

Runs by hand write into build/run/BENCH/CORNER. Under signoff the benches use the header and netlist that signoff
gives them.

## Plots

Both plots come from the chain bench folders of the sign-off run in CI (schematic) and are drawn by `make plots`,
which reads build/signoff/crasurf/spec/chain after a `make signoff` and needs matplotlib from PyPI.

![D against code at tt, ss and ff](doc/plots/tuning.png)

![Hop phases of the four-hop chain through the two source steps at tt](doc/plots/lock.png)

The first cycles of the lock plot are the start from all nodes at zero, before the first source step.

## Documents

- doc/design_review.rst: the design review of the plan, with the test or run that covers each finding.
- doc/notes/: one note for each design failure met, with its cause and fix, and the block notes.
