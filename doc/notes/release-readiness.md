# Release readiness

`signoff run signoff/crasurf.toml --release` ran once, on a clean clone of commit 6714ed4 with an empty HOME and the
benches' ngspice runs one at a time as in CI. It ran every bench at every corner, the flow and the noise bench among
them, and the four planted faults of that commit, which were all caught. Its last line was SIGNOFF FAIL: 28 of the
29 rows that gate (the binding rows of the specification and the project's two controller bench rows) passed, and
window_margin failed with 7.84 % of D at ff (8.56 at tt and 9.19 at ss) against 10. A
release takes no open item, and window_margin is not out of reach, so the design is not releasable yet.

## Rows and items that stand open

window_margin is the one binding row missed. Its best figure is 7.84 % of D at ff, 3.2 GHz being the worst clock.
Three sets of attempts are recorded: about twenty sizings of surf_inv and a stronger weak path with slvt window
devices (the note on the surfing window that follows D), ideal loads on sout as probes (the same note, section What
limits W), and eleven lines of the fine bits and coarse cells (the note on the f3 carry). They show what bounds W at
ff and 3.2 GHz, but they do not show the row out of reach, because one lever is left untried: a share on sout that
grows with the band, with τ_c following it. The row can stand at a release only after that lever is recorded and
fails, with the bound at both ends of the range.

The stretch rows gate nothing. null_margin (3.29 % at ff), relock (4748 logic cycles at tt), static_error_mismatch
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
