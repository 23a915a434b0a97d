#!/usr/bin/env python3
# Model agreement test tables
import pathlib

here = pathlib.Path(__file__).resolve().parent
period = 250.0
step = 37.5
step_cycles = (5, 35)
cycles = 65
reference_lag = 18.0
final_cycles = 16


# Cumulative source shift of cycle m
def shift(m, sign=1):
    return sign * sum(s for c, s in zip(step_cycles, (step, -step)) if m >= c)


# Far-end response of each hop, a first-order lag per hop and polarity
def responses(sign=1):
    gain = {"rise": (0.45, 0.5, 0.55, 0.6), "fall": (0.7, 0.65, 0.6, 0.55)}
    result = {}
    for polarity in ("rise", "fall"):
        previous = [shift(m, sign) for m in range(cycles)]
        result[0, polarity] = previous
        for hop in range(1, 5):
            a = gain[polarity][hop - 1]
            x = [0.0] * cycles
            for m in range(cycles):
                before = x[m - 1] if m else 0.0
                x[m] = before + a * (previous[m] - before)
            result[hop, polarity] = x
            previous = x
    return result


def hop_delay(hop, polarity):
    return 60.0 * hop + 5.0 - (10.0 if polarity == "fall" else 0.0)


# Model rows: n-th far-end crossing less the n-th source crossing, counting both directions
# Every stage inverts, so at hops 1 and 3 a rising crossing is paired with the falling source crossing half a
# period after the rising one of its cycle, and a falling crossing with that rising one.
def model_rows(sign=1, skip_hop=None):
    x = responses(sign)
    rows = {}
    for hop in range(5):
        if hop == skip_hop:
            continue
        for polarity in ("rise", "fall"):
            partner = 0.0 if hop % 2 == 0 else (period / 2 if polarity == "rise" else -period / 2)
            for m in range(cycles):
                rows[m, hop, polarity] = hop_delay(hop, polarity) + x[hop, polarity][m] - shift(m, sign) - partner
    return rows


def write_model(name, rows, garble=None):
    with open(here / name, "w") as out:
        out.write("# cycle hop polarity phi_ps\n")
        for (m, hop, polarity), value in sorted(rows.items(), key=lambda item: (item[0][1], item[0][2], item[0][0])):
            text = f"{m} {hop} {polarity} {value:.4f}"
            if garble == (m, hop, polarity):
                text = f"{m} {hop} {polarity} {value:.4f}.5"
            out.write(text + "\n")


# Settling-run rows as the settle measurement writes them
# Hops 1 and 3 count a rising crossing at power-up, so their n-th rising crossing is the model's (n - 1)-th, and the
# source crossing lies 18 ps after the model's source edge.
def settling_rows(skip_hop=None, gap=None, finals=True, garble=None):
    x = responses()
    lines = ["# hop step polarity cycle phi_ps"]
    for hop in range(1, 5):
        if hop == skip_hop:
            continue
        for index, begin in enumerate(step_cycles):
            end = step_cycles[index + 1] if index + 1 < len(step_cycles) else cycles - 1
            for polarity in ("rise", "fall"):
                extra = 1 if hop in (1, 3) and polarity == "rise" else 0
                values = []
                for m in range(begin, end):
                    arrival = hop_delay(hop, polarity) + x[hop, polarity][m - extra] - extra * period
                    values.append(arrival - shift(m) - reference_lag)
                final = sum(values[-final_cycles:]) / final_cycles
                for n, value in enumerate(values):
                    if gap == (hop, index + 1, polarity, n):
                        continue
                    text = f"{hop} {index + 1} {polarity} {n} {value - final:.6g}"
                    if garble == (hop, index + 1, polarity, n):
                        text = f"{hop} {index + 1} {polarity} {n}"
                    lines.append(text)
                if finals:
                    lines.append(f"# final_ps {hop} {index + 1} {polarity} {final:.6g}")
    return "\n".join(lines) + "\n"


# Write every case
(here / "transistors.txt").write_text(settling_rows())
(here / "transistors_no_hop3.txt").write_text(settling_rows(skip_hop=3))
(here / "transistors_gap.txt").write_text(settling_rows(gap=(2, 1, "fall", 7)))
(here / "transistors_no_finals.txt").write_text(settling_rows(finals=False))
(here / "transistors_garbled.txt").write_text(settling_rows(garble=(4, 2, "rise", 3)))

write_model("model.txt", model_rows())

rows = model_rows()
for m in range(step_cycles[0] + 1, step_cycles[0] + 7):
    rows[m, 3, "fall"] += 0.1 * step
write_model("model_hop3_late.txt", rows)

rows = model_rows()
for m in range(step_cycles[1] + 2, step_cycles[1] + 5):
    rows[m, 1, "rise"] -= 0.1 * step
write_model("model_hop1_early.txt", rows)

rows = model_rows()
for m in range(step_cycles[0] + 2, step_cycles[0] + 4):
    rows[m, 2, "rise"] += 0.05 * step
    rows[m, 4, "fall"] -= 0.1 * step
write_model("model_two_off.txt", rows)

rows = model_rows()
for m in range(step_cycles[0] + 2, step_cycles[0] + 4):
    rows[m, 2, "rise"] -= 0.1 * step
    rows[m, 4, "fall"] += 0.05 * step
write_model("model_two_off_reversed.txt", rows)

rows = model_rows()
write_model("model_swapped.txt", {(m, hop, "fall" if p == "rise" else "rise"): v for (m, hop, p), v in rows.items()})
write_model("model_step_sign.txt", model_rows(sign=-1))
write_model("model_no_hop2.txt", model_rows(skip_hop=2))

rows = model_rows()
del rows[20, 4, "rise"]
write_model("model_gap.txt", rows)

rows = model_rows()
write_model("model_short.txt", {key: v for key, v in rows.items() if key[0] < cycles - 3})
write_model("model_garbled.txt", model_rows(), garble=(12, 3, "rise"))
