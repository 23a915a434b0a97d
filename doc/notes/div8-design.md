# div8, the logic clock divider

div8 divides the surfing output (sout) by eight to make the logic clock (clk_logic, 400 to 600 MHz) and produces sample_en, which is high for one sout cycle in eight and enables the detector. It contains an input buffer, three ripple TSPC divide-by-two stages and a short retiming path for sample_en. There is no reset.

## Ports

| port | direction | function |
|---|---|---|
| clk | in | sout of the same stage |
| clk_logic | out | sout divided by eight, static drive |
| sample_en | out | high for one sout cycle in eight, changes only after a falling sout edge |
| vdd, vss | supply | |
| mc | parameter | 1 turns on the mismatch terms |

## Operation

The input buffer makes ck (sout through two inverters) and ckb (sout through one). The first TSPC stage toggles on every rising ck edge. Each later stage is clocked by a static inverter on the previous stage output, because a TSPC output floats while its own clock is low and would be disturbed by the next stage's clock load. The inverter on the third stage output drives clk_logic.

sample_en is never decoded from the ripple outputs. Two TSPC flops on ck sample clk_logic one and two cycles late (na and nb), and a NOR of them is high for the first cycle after clk_logic was seen rising. The ripple settles within half a period, so these flops have a whole period of setup. A last TSPC flop on ckb, that is on the falling sout edge, samples the NOR, and an inverter drives sample_en. sample_en therefore changes only a flop delay after sout falls, about half a period away from the winc rising edge that fires the detector, and stays steady through that edge.

At power-up the counter takes any state. Every state of a ripple counter is a legal count and the retiming flops are flushed after two cycles, so sample_en is one cycle wide from its first pulse. With the supplies ramped from zero at ss and 4.8 GHz, the first pulse rose 154 ps after the clock started and was 1.01 cycles wide (schematic, div bench at ss, run with the earlier 6-fin detector tail on sample_en). Only the phase of clk_logic against the input is arbitrary.

## Figures

All figures are from the schematic, div bench, 40 cycles with the first 16 left out. The detector is attached with winc aligned to sout. The gap is the smaller margin between a sample_en edge and the winc rising edge that fires the detector. The winc margin is the time from winc falling through vdd/2 to sample_en rising, which must stay positive so that sample_en never rises while the comparator is clocked. The last column is the time from a rising clk_logic edge to the firing winc edge, in sout cycles.

| corner | clock | ratio | sample_en width (cycles) | clock to sample_en | gap | winc margin | clk_logic to firing edge | div8 power |
|---|---|---|---|---|---|---|---|---|
| tt | 4.8 GHz | 8 | 1.01 | 26.3 ps | 77.6 ps | 26.7 ps | 1.64 | 12.44 µW |
| tt | 4.0 GHz | 8 | 1.01 | 26.3 ps | 98.5 ps | 26.7 ps | 1.70 | 10.39 µW |
| ss | 4.8 GHz | 8 | 1.01 | 34.9 ps | 70.4 ps | 35.4 ps | 1.53 | 10.95 µW |
| ss | 3.2 GHz | 8 | 1.01 | 34.8 ps | 122.6 ps | 35.4 ps | 1.68 | 7.38 µW |
| ff | 4.8 GHz | 8 | 1.01 | 20.2 ps | 83.1 ps | 20.6 ps | 1.72 | 14.82 µW |
| ff, 0.665 V, 125 °C | 4.8 GHz | 8 | 1.01 | 25.1 ps | 78.9 ps | 25.6 ps | 1.66 | 12.81 µW |
| ff, 0.665 V, 125 °C | 3.2 GHz | 8 | 1.01 | 25.1 ps | 131.0 ps | 25.5 ps | 1.77 | 8.64 µW |
| ss, 0.665 V, −40 °C | 4.8 GHz | 8 | 1.01 | 31.2 ps | 72.5 ps | 31.7 ps | 1.58 | 10.09 µW |

The clock-to-sample_en delay must stay below T/2 − 30 ps, which is 74 ps at ss and 4.8 GHz. The 3.2 GHz runs at fast and hot hold the third stage's floating output for 625 ps, the longest hold in the range, with no miscount. The power budget for div8 is about 25 µW at 4 GHz and tt.

## Running the bench

Run `CORNER=ss bash benches/div.sh` for one of tt, ss or ff, or for one of the four crossings of the note on the corner crossings (CORNER=ss_cold and so on). Set FREQ (in Hz) for another clock rate. For any other corner, write a header with the model file, .temp, vdd and the passive scale parameters into a run folder and pass it as SIGNOFF_HEADER, with SIGNOFF_NETLIST and SIGNOFF_DIR. The bench ramps the supplies from zero and starts with uic (see the note on the cold operating point).

## Use in the stage

sample_en rises about 1.2 cycles after clk_logic rises, and the firing winc edge follows 1.5 to 1.8 cycles after it. late is then steady for the rest of the eight cycles, so the logic can sample it on either edge of clk_logic. Far from lock, during the band search, winc can still be high when sample_en rises. The hold latch then takes the previous cycle's comparator result, and the proper decision at the next winc edge overwrites it within the same window, so late can glitch in that window only. The figures above were taken while sample_en still drove a 16-fin tail device in the detector. It now drives four minimum gates of the hold latch, so the clock-to-sample_en delays should come out shorter, and they have not been rerun.
