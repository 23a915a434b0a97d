# crasurf datasheet

crasurf is a forwarded-clock repeater for a many-tile accelerator die on ASAP7. It carries a 3.2 to 4.8 GHz clock
across four wire hops with four surfing stages, and every hop attenuates fast jitter on the clock it receives. Each
stage is a self-timed DLL. Its own output, delayed by a trimmed inverter line D, opens a window against which the
next input edge is measured. An early edge is held until the window opens, and a late edge passes at the fast delay,
so each output edge is a weighted average of its input edge and the stage's own prediction. The technique follows
"A Jitter Attenuating Timing Chain" (ASYNC 2007), slides Surfing Inverter and Surfing DLL.

The design is pre-layout. Every analog figure below comes from the transistor schematic with estimated wire loads, or
from the C++ chain model fed by the schematic's characterisation, and says which. The logic is routed through the
kit's stock OpenROAD flow.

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

| block | what it is |
|---|---|
| surf_inv | static surfing inverter: an always-on weak inverter and strong stacks enabled by win |
| delay_line | six loaded inverters from sout to win and one more to winc, a 3-bit coarse band (seven thermometer cells of 24 fine steps) and a 5-bit fine load code |
| bbpd | StrongARM bang-bang detector clocked by winc, whose hold latch takes a decision on late while sample_en is high |
| div8 | TSPC divide-by-8 that makes clk_logic (400 to 600 MHz) and the retimed sample_en |
| hop_buffer | four-inverter taper that drives the hop wire |
| surf_ctrl | SystemVerilog band search, acquisition, drift trim, lock and range flags, and register block |

Every stage inverts, because surf_inv inverts while D and the buffer do not. Rise and fall skews therefore alternate
from hop to hop instead of adding up, and hop 4 has the polarity of the source.

## Operation

For output edge n at time t(n), the window opens at t(n) + D. The next input edge arrives at s = a(n+1) − t(n) − D
relative to the window, and the output follows g(s) later, so t(n+1) = t(n) + D + g(s). In lock g(s*) = T/2 − D. With
the slope g' of g at s*, input jitter reaches the output through

    H(f) = g' / (1 − (1 − g') exp(−j π f / f_clk))

which is one at low frequency and falls to g'/(2 − g') at half the clock rate. The stage is designed for g' of 0.20 to
0.30. The detector compares the surfing output with winc, which is win delayed by one more line stage (about D/6), so
the trim parks the stage near the centre of its window.

After reset, surf_ctrl runs this sequence on its own clk_logic:

1. A cold start sets band 0, fine 0 (all loads off). A warm start (CTRL.warm) takes the PRESET codes and goes
   straight to acquisition.
2. The band search steps upward in steps of 4 units, hopping bands at equal load. At each position it waits 2 logic
   cycles, takes the majority of 8 decisions and stops at the first position that reads early. Searching upward from
   the shortest D keeps the stage off the aliases one period away.
3. Acquisition steps fine by one every two decisions, and asserts locked after four alternations.
4. The drift trim then steps fine when an up/down accumulator of decisions reaches ±K (TRIM register, K of 256 after
   reset), which keeps its bandwidth for a one-step change of D below 1 MHz. A step up from fine 29 hops to the next
   band at fine 6, and a step down from fine 2 hops to the band below at fine 25, so a hop never returns on the next
   step.
5. Three trim steps one way, or a push past an end rail, clear locked, set lock_lost (sticky) and restart the search
   from all loads off. A second failure sets out_of_range, holds the nearer end code and retries the search every
   4,096 logic cycles. out_of_range clears on lock.

You can hold a code by hand in manual mode (CTRL.manual with the PRESET codes), and restart the sequence with
CTRL.restart.

## Ports

Each stage is the subcircuit surf_stage with one surf_ctrl beside it.

| port | direction | what it is |
|---|---|---|
| in | input | clock from the previous hop's far end (or from the source through hop 0) |
| out | output | hop buffer output, which drives the next hop wire |
| c0, c1, c2 | input | coarse band code from surf_ctrl |
| f0 to f4 | input | fine load code from surf_ctrl |
| late | output | detector decision, 1 when the surfing output had not crossed at winc (D too short) |
| clk_logic | output | divided clock, 400 to 600 MHz, for surf_ctrl and the tile's logic |
| vdd, vss | supply | 0.7 V ±5 % |

| surf_ctrl port | direction | what it is |
|---|---|---|
| clk | input | clk_logic of the same stage |
| rst_n_async | input | reset, asserted asynchronously and released through a two-flop synchroniser |
| late | input | detector decision |
| coarse[2:0], fine[4:0] | output | codes to the delay line |
| locked, lock_lost, out_of_range | output | status flags, also in STATUS |
| reg_addr[2:0], reg_wdata[7:0], reg_write | input | register port, synchronous to clk |
| reg_rdata[7:0] | output | register read data |

## Registers

| address | register | bits | reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 manual, 2 warm, 3 restart (self-clearing) | enable 1, others 0 |
| 1 | PRESET | 7:5 coarse, 4:0 fine, used by a warm start and in manual mode | band 0, fine 16 |
| 2 | TRIM | K exponent, 7 to 10 (values outside are clamped) | 8 (K of 256) |
| 3 | STATUS | 0 locked, 1 lock_lost (write 1 to clear), 2 out_of_range, 6:4 state | 0 |
| 4 | CODES | 7:5 live coarse, 4:0 live fine | 0 |

The state field reads 0 idle, 1 search, 2 acquire, 3 track, 4 out of range and 5 manual.

## Operating conditions

| quantity | range |
|---|---|
| clock frequency | 3.2 to 4.8 GHz, 50 % duty cycle at the source |
| supply | 0.665 to 0.735 V |
| junction temperature | −40 to 125 °C, ramps up to 10 °C/ms |
| hop wire | five segments, 150 Ω and 30 fF in all, ±20 % |
| local nets | 0.15 fF each (wire_scale 1), doubled in the wire-load rows |
| passives | ideal resistors and capacitors, ±15 % |
| devices | ASAP7 low-threshold FinFETs, 20 mV threshold σ for one fin, scaled by the inverse root of the fin count |

The rows are judged at three corners, and at 4 GHz unless they say otherwise.

| corner | process | vdd | temperature | rscale, cscale | hopscale |
|---|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | 1.00 | 1.0 |
| ss | ss | 0.665 V | 125 °C | 1.15 | 1.2 |
| ff | ff | 0.735 V | −40 °C | 0.85 | 0.8 |
