# False loss of lock at an ff band seam

## What failed

The logic bench's band_seam_ff case moves the null of one locked stage up across the band 3 to 4 seam and back, half a fine step every 600 logic cycles, at ff and 4 GHz (model, `bash benches/logic.sh`). The trim dithered between band 3 fine 28 and fine 29, stepped up to fine 29, hopped to band 4 fine 6 as it should, and then flagged a loss of lock on its next step up. The search restarted from all loads off. The same case passed at tt and ss.

## Cause

At ff the coarse cell is shorter than the 24 fine units it replaces. In the window bench's band ends (schematic, ff), band 4 fine 0 lies 22.3 ps above band 3 fine 0, while 24 fine steps of band 3 add about 22.9 ps. In the model's line table the hop from band 3 fine 29 to band 4 fine 6 therefore adds 0.46 ps, against a fine step of about 0.95 ps there.

The loss rule counted the hop as a full tracking step. After a step up from fine 28 to fine 29 and the hop, the null had moved half a step, and band 4 fine 6 still read late. The third step up in a row then flagged the loss, although the null had moved by less than one fine step.

## Fix

The tracking run that flags a loss of lock no longer counts band hops. A hop in the direction of the run leaves the count as it is, and a reversal that is itself a hop starts the new run at zero. Lock is therefore lost after three fine steps in one direction, plus any hops between them. A real loss that crosses a seam is flagged one trim step later, K logic cycles at most. Yosys now maps the controller to 717 cells, from 699, with no latch (generic cells, `make rtl-test`).

With the fix, band_seam_ff keeps lock through both hops. The case loss_across_seam_tt was added to show that a loss is still flagged across a seam: locked at band 1 fine 29 and pushed eight steps short, the stage steps to band 2 fine 6 (the hop) and fine 7, and then flags the loss. Against the previous rule, both cases fail (3 failed checks), and the Icarus controller bench passes with either rule.

## Under the run rule

The loss rule now flags a run of more than RUN_LIMIT = 16 fine steps one way, still without the hops (the note Stage
controller, section Loss of lock). loss_across_seam_tt now pushes D 24 steps short and sees 16 fine steps and the
hop before the loss. band_seam_ff keeps lock through its drift, but its null, only 3 units past the hop code, stops
short of the hop at ff because τ_c grows with D, so the case stays a listed miss for its hop check alone (model,
`bash benches/logic.sh` on commit 77d199c).
