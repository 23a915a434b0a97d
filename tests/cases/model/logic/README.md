# Logic bench tables

The folders tt, ss and ff are the characterisation that the logic bench (model/logic_bench.cpp) runs the model on, one temperature each at its corner's own (25, 125 and −40 C). They are written by generate.py in this folder, which holds the figures typed in from the window bench of a sign-off run on the schematic and says what each folder borrows or assumes. The supply sensitivity low_supply_pct comes from the model bench run by hand at each corner instead, because the window bench does not measure it. To change a figure, you edit generate.py and run it again, and commit its output with it.
