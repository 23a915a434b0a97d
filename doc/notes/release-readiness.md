# Release readiness

`signoff run signoff/crasurf.toml --release` ran once, on a clean clone of commit 6714ed4 with an empty HOME and the
benches' ngspice runs one at a time as in CI. It ran every bench at every corner, the flow and the noise bench among
them, and the four planted faults of that commit, which were all caught. Its last line was SIGNOFF FAIL: 28 of the
29 rows that gate (the binding rows of the specification and the project's two controller bench rows) passed, and
window_margin failed with 7.84 % of D at ff (8.56 at tt and 9.19 at ss) against 10. A
release takes no open item, so the design was not releasable then. The release run was not repeated after the window
bench's new reading (below).

## Rows and items that stand open

window_margin is the one binding row missed. The window bench now ends the surfing interval where held sout edges
stop coming within 5 % of the rail before the next input edge, and sweeps each band at its fastest clock too, so the
row reads 8.56, 5.63 and 7.84 % of D at tt, ss and ff (CI run of commit e4a7ab5). Four sets of attempts are
recorded: about twenty sizings of surf_inv and a stronger weak path with slvt window devices, ideal loads on sout as
probes, thirteen shares on sout graded by band with τ_c following (all in the note on the surfing window that follows
D), and eleven lines of the fine bits and coarse cells (the note on the f3 carry). The graded shares show the bound
at both ends of the range: where the slope's limit meets the finish's limit the margin stops at 9.0 % at ss and
4.8 GHz and 9.2 % at ff and 3.2 GHz. The best of them raised the worst corner to 7.59 % but broke trim_closure and
model_agreement, so it is not in the netlist. The row therefore stands out of reach with this surfing inverter and
is printed as unmet on the pending list. It can stand at a release once the locked row carries its out-of-reach
record, which the project does not write.

The stretch rows gate nothing. null_margin (2.51 % at ss), relock (4748 logic cycles at tt), static_error_mismatch
(5.17 ps at ss) and window_margin_wire2x (8.35 % at ff) are missed and stand on the pending list with their causes.
random_jitter is met as an estimate, 0.82 ps rms at worst.

Every other entry of the pending list is the project's own open item with its reason, and none of them is a row of
the specification. No entry has a 'tool:' reason, because no check of the sign-off command was found wrong.

## Parts of the specification

Every part is built: the transistor blocks and the two-run chain at every corner, the stage benches, the model and
its scenarios, the logic with its bench around the model and its Icarus reset test, the logic's stock OpenROAD flow,
the random-jitter estimate, the corner crossings (run by hand, the note on the corner crossings), the wire-load study
and the datasheet. The planted faults are five: two in circuits (one caught by a model row), one in the logic, one in
the hop wire estimate and one in the layout flow of the logic.
