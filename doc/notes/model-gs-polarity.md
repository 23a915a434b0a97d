# g(s) columns read the wrong way round by the model

## What failed

The model bench's first runs on the schematic's characterisation read ramp_phase_ps 5.10 ps at tt and 6.96 ps at ss,
and trim_bandwidth_mhz 1.80 MHz at ss (model, `CORNER=X bash benches/model.sh`). When the two column pairs of the
g(s) table were exchanged in a copy of the tables, the same runs read 5.59 and 7.39 ps, and 0.91 MHz at ss.

## Cause

The window bench's g(s) table gives `cycle s_rise g_rise s_fall g_fall`, where the rise columns are a rising sout
that answers a falling input under a falling window edge (`crasurf-meas help`, gsweep). The model took the rise
columns for the stage whose window edge rises, which is the other polarity, so each polarity of sout surfed on the
other one's curve and its D scale.

## Fix

The model now gives the table's fall columns to the rising window edge and the rise columns to the falling one
(commit 64a68e0), and a unit test checks both against the table's rows. Every model figure in the notes and the
README comes from runs made after the fix.
