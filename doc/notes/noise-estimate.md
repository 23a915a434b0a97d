# Random jitter estimate

The noise bench (`benches/noise.sh`, `make noise`) estimates the random jitter that the four-stage chain adds at the
far end of hop 4, integrated from 1 MHz to half the clock rate, for the stretch row random_jitter. Devices are silent
in a transient, so the figure is built from two simulations of one transistor stage at its detector null on a 4 GHz
clock: .noise at bias points taken from the locked cycle, which gives every device's noise current into the nodes
whose timing matters, and one transient with small charge kicks, which gives the output edge's sensitivity to charge
on those nodes. Every figure of the bench is a schematic estimate of that kind and is labelled so where it is
printed. It is not a measured jitter, and the self-made jitter of a noiseless run is never used for it.

## Timing nodes

The bench reads eleven nodes of the stage under test. The centring node winc and the detector's and divider's own
nodes are not timing nodes, because their edges reach the output only through the trim's decisions.

| node | block | kick charge (fC) |
|---|---|---|
| sout | surf_inv output, with the line's share of load | 0.05 |
| n1 to n5, win | delay line nodes | 0.05 |
| first, second, third | hop buffer taper | 0.05, 0.1, 0.25 |
| out | hop buffer output, the near end of hop 1 | 1.0 |

## Bias points

find_null puts the stage at its detector null at 250 ps, as the jitter bench does. A run of the stage at that code
(the stage bench deck, 1.25 ps steps) keeps every node of cycles 12 and 13. In the middle cycle the bench times each
timing node's rise and fall through 20, 50 and 80 % of vdd, which gives 22 swings and 66 bias points, so the points
are dense exactly where each node moves.

At each bias point the whole deck is rebuilt for .noise with every node that no source drives held by a DC source at
its voltage in the transient (the node list and voltages come from the run's raw file). Every device then sees the
terminal voltages it had at that instant, so its noise is that of the transient's operating point, and the source
that holds the timing node carries every noise current into the node. That source is read through a noiseless CCVS
of 1 V/A, so v(probe) in the noise analysis is the short-circuit noise current into the node, the quantity that a
charge-sensitivity view needs. .noise runs with the default sparse solver (the stage bench's KLU is taken out,
because KLU breaks .noise) and one thread. Each device's total is read at 2 GHz less its 1/f part there (the white
term, A²/Hz), and its 1/f part at 1 MHz gives the flicker coefficient (A², the density is that over f). The bench
fails when the devices do not add up to the analysis's own total within 1 %.

## Kicks

One transient of the stage at the same code holds 46 triangular current pulses of 2 ps: one at the 20 % and one at the
80 % point of every swing (44), and the 20 % kick on sout's rise repeated at twice and at minus its charge. Each kick
is placed in a later cycle at the bias time of its point, so that the first sout edge after it comes at least three
edges after the previous kick's, and the edges between show the decay. The run reaches about 21 ns at tt.

crasurf-meas kicks reads every sout and next edge of the kicked run against the run without kicks (the bias run,
the same code and time step), as a deviation d. With r = 1 − g', the loop shift of a kick is d of the first sout edge
after it less r times d of the sout edge before, and the direct shift is d of the first next edge after it less d of
the sout edge that it follows. r is fitted for each polarity over the edges that no kick reaches first. Loop shifts
stay in the stage's loop (the window of the next edge comes from this one), while direct shifts reach the output and
stop there. At tt the 20 % kicks on sout, the line nodes and win read 6.3 to 12.7 ps/fC in the loop, earlier for
charge that helps the swing and later for charge against it. The 80 % kicks read less, down to near zero on n5, whose
swing has by then passed win's threshold. Buffer kicks read up to 9.4 ps/fC direct, with a loop part below
0.33 ps/fC.

Two checks come with the kicks. The kick of twice the charge read 1.014, 0.988 and 1.011 times the unit kick's
sensitivity at tt, ss and ff, and the kick of minus the charge 0.978, 0.943 and 0.973, so the kicks are linear within
6 %. The read-out fails beyond 10 %. The decay over the edges after each kick gives g' of 0.306 at tt (0.321 on
rising and 0.292 on falling sout edges), 0.310 at ss and 0.316 at ff, against the slope of 0.30, 0.30 and 0.31 that
the jitter bench's transfer implies (sign-off run of commit 757ad17), so the decay agrees with the measured slope.

## Combination

crasurf-meas rj does the arithmetic. Each swing's sensitivity is linear between its two kicks and falls linearly to
zero over the same span before the first and after the last. Each device's white and flicker terms are linear between
the swing's three bias points and held beyond them. Per clock cycle a device gives a white variance of
½ ∫ h(τ)² S(τ) dτ and a flicker charge of ∫ h(τ) √F(τ) dτ, once with the loop and once with the direct sensitivity.
A device's flicker charges add over all its swings, because the same slow noise acts on each of them.

Per edge (two a cycle) the white variance is half the cycle's, with a density of 2σ²/(2 f_clk), and the flicker
density is (charge/2)²/f. The loop part is shaped by the stage's own recursion, 1/|1 − (1 − g') e^(−jπf/f_clk)|², and
the direct part is not. The stage's density reaches hop 4 through the later stages, Σ |H|^(2i) for i from 0 to 3, with
H(f) = g'/(1 − (1 − g') e^(−jπf/f_clk)) and g' from the kicks' decay. The total is integrated from 1 MHz to 2 GHz on a
log grid. The tests in meas/tests/noise_test.cpp check it against hand results: flat white noise through H = 1,
var/(1 − r²) for loop noise over the whole band at g' of 0.3 and 0.5, g'²/(1 − r²) for a second stage, a doubled
density, flicker through H = 1, and refused inputs.

## Assumptions

- Every stage is the measured one, at the same corner and code, and the four stages are independent.
- Devices, nodes and groups are independent, and one source's loop and direct parts are taken as uncorrelated.
- The noise at a held bias point is taken as the device's noise at that instant of the cycle (quasi-static), and the
  white term is taken as white over a swing.
- A load cell's cap node is held like every other node, so its switch's channel noise counts in full as current into
  the line node. The cap in series limits the charge that the switch can move to about kT/C, so the line_loads group
  is an upper estimate, by about the square root of the swing time over the switch's RC (several times at tt).
- The sensitivity of each swing is known at two points and assumed linear between them and tapered outside.
- One g', the mean of the two polarities, shapes both edges, and each polarity's edges are averaged in the density.
- The detector and the divider count only by their noise current into the timing nodes. Their effect through the
  trim's decisions lies below the trim's bandwidth of 0.4 to 0.5 MHz, under the band.
- Of hop 1 only the first segment's resistor, which meets the buffer output, is read. The density above half the clock
  rate, where the edge sequence's spectrum runs on to f_clk, is left out as the row's band says.
- Only the 4 GHz clock is run. 3.2 and 4.8 GHz are not estimated.

## Figures

Runs by hand on commit 1f05cbe with WORKERS=1, schematic estimates from .noise and simulated sensitivities. The bench
after that commit only adds the lines that list each swing's bias points. Each group gives the rms of its white and
flicker parts at hop 4. CPU seconds are the bench's own figure, on this 8-core host.

| figure (estimate, ps rms at hop 4) | tt | ss | ff |
|---|---|---|---|
| code at the null (band, fine) | 2, 8 | 0, 27 | 3, 25 |
| rj_rms_ps (stretch limit 1.5) | 0.730 | 0.819 | 0.657 |
| surf_inv, white and flicker | 0.246, 0.024 | 0.261, 0.023 | 0.190, 0.023 |
| delay line inverters and drivers, white and flicker | 0.272, 0.038 | 0.402, 0.042 | 0.194, 0.034 |
| delay line switched loads, white and flicker (upper estimate) | 0.627, 0.004 | 0.657, 0.005 | 0.596, 0.004 |
| detector, white | 0.0001 | 0.0001 | 0.0000 |
| divider, white | 0.0000 | 0.0000 | 0.0000 |
| hop buffer, white and flicker | 0.055, 0.002 | 0.085, 0.003 | 0.037, 0.002 |
| hop 1 first segment, white | 0.009 | 0.019 | 0.006 |
| inside the loop, at the output edge | 0.728, 0.058 | 0.815, 0.087 | 0.655, 0.052 |
| g' from the kicks' decay | 0.307 | 0.310 | 0.316 |
| CPU seconds | 122 | 117 | 126 |

The plot doc/plots/noise.png, drawn by doc/plots/noise.py from the tt run folder, shows the phase noise at hop 4 by
group. The flicker corner of every group lies below 1 MHz, so the white terms set the figure. No design failure was
met: the estimate is inside the stretch limit at every corner run. The switched loads of the line carry most of it,
and they are also the group that the method overstates.
