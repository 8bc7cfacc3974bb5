"""The whole channel with the trim logic in d_cosim: power-up, trim, then hits.

After power-up and a trim with electrons, the logic counts single strobed
charges of both polarities, above and below the threshold, with the code held.
A decision is wrong where cmp rises inside a window that should stay quiet or
stays low in one that should fire, or where the count disagrees.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from kohstrip_meas import procedures, signals, spice  # noqa: E402
from kohstrip_meas.fixture import CLOCK, Channel, TrimLogic, count_cycles, trim_cycles  # noqa: E402

VOTES_CODE = {1: 0, 4: 1, 16: 2, 64: 3}
# one vote a bit: a transient has no device noise, so further votes repeat the same decision.
# the votes belong in a bench with device noise, which the transistors here lack
TRIM_VOTES = 1
CASES = [(0, 13e-15, True), (0, 7e-15, False), (1, 13e-15, True), (1, 7e-15, False)]
START = 25e-6
CASE_TIME = 45e-6


def schedule(vdd):
    logic = TrimLogic(votes=VOTES_CODE[TRIM_VOTES], starts=[START])
    # start is taken on the next rising edge, at most a clock later
    trim_end = START + CLOCK + trim_cycles(logic.timing, logic.votes) * CLOCK
    count_time = 2e-6 + CLOCK + count_cycles(logic.timing, 0) * CLOCK
    if count_time > CASE_TIME - 1e-6:
        raise ValueError(f"a count of {count_time * 1e6:.1f} us does not fit a case of {CASE_TIME * 1e6:g} us")
    hi, lo = procedures.cal_levels(10e-15)
    channel = Channel(vdd, tpk=4, pol=0, cal_hi=hi, cal_lo=lo, logic=True)
    cal_hi, cal_lo, pol, windows = [], [], [], []
    level = {"cal_hi": hi, "cal_lo": lo}
    logic.mode_events.append((trim_end + 1e-6, 1))
    logic.votes_events.append((trim_end + 1e-6, 0))
    for index, (polarity, charge, expect) in enumerate(CASES):
        begin = trim_end + 3e-6 + index * CASE_TIME
        step = charge / procedures.TEST_CAP
        # the plate rests on cal_hi for electrons and on cal_lo for holes, so only the other level moves
        if polarity == 0:
            level["cal_lo"] = level["cal_hi"] - step
            cal_lo.append((begin, level["cal_lo"]))
        else:
            level["cal_hi"] = level["cal_lo"] + step
            cal_hi.append((begin, level["cal_hi"]))
        if index == 0 or CASES[index - 1][0] != polarity:
            pol.append((begin, polarity))
        logic.starts.append(begin + 2e-6)
        windows.append((begin + 2e-6, begin + CASE_TIME - 1e-6, polarity, charge, expect))
    if cal_hi:
        channel.ramp("cal_hi", cal_hi)
    if cal_lo:
        channel.ramp("cal_lo", cal_lo)
    channel.drive("pol", pol)
    stop = windows[-1][1] + 1e-6
    return channel, logic, windows, stop, trim_end


def run(corner, work, report=print):
    """Power-up, trim and the hit cases; returns the count of wrong decisions and the waveforms."""
    vdd = corner.vdd
    with procedures.PulseBench(corner, work, "setup") as bench:
        tpk = bench.select_tpk(report=report)
        report(f"tpk_code = {tpk}")
        baseline, v0, _ = bench.v0_from_pulses(tpk, temp=corner.temp, vdd=vdd, report=report)
    vth = v0 + procedures.TRIM_VOLTS_ABOVE_V0
    report(f"baseline {baseline:.4f} V, V0 {v0:.4f} V, vth {vth:.4f} V")

    channel, logic, windows, stop, trim_end = schedule(vdd)
    channel.levels.update({f"tpk{bit}": (tpk >> bit) & 1 for bit in range(3)})
    channel.vth = vth
    data = os.path.join(work, "channel.txt")
    names = ["out", "cmp", "hit_clr", "inj", "done", "count0", "trim3", "trim2", "trim1", "trim0"]
    deck = f"""* kohstrip whole channel
{corner.preamble()}
{channel.netlist(logic)}
.options method=gear reltol=1e-4
.control
set num_threads=1
save {" ".join(f"v({name})" for name in names)}
tran 5n {stop:g} 0 20n
wrdata {data} {" ".join(f"v({name})" for name in names)}
echo channel_done = 1
.endc
.end
"""
    spice.run(deck, work, "channel", expect=["channel_done"])
    columns = spice.table(data, names, merge_repeated_times=True)
    time = columns["scale"]
    half = vdd / 2
    code = sum(1 << bit for bit in range(4) if signals.fired(time, columns[f"trim{bit}"], trim_end, trim_end + 1e-6, half))
    report(f"trim code after power-up and trim: {code}")
    if not signals.fired(time, columns["done"], trim_end, trim_end + 1e-6, half):
        raise spice.SimulationError("the trim logic had not finished when the hit cases began")

    errors = 0
    strobes = signals.low_intervals(time, columns["hit_clr"], half)
    for begin, end, polarity, charge, expect in windows:
        inside = [(a, b) for a, b in strobes if begin <= a and b <= end]
        label = f"{'holes' if polarity else 'electrons'} {charge * 1e15:g} fC"
        if len(inside) != 1:
            report(f"{label}: {len(inside)} strobe windows, expected 1")
            errors += 1
            continue
        seen = signals.fired(time, columns["cmp"], inside[0][0], inside[0][1], half)
        counted = signals.fired(time, columns["count0"], end - 0.5e-6, end, half)
        verdict = "ok" if seen == expect and counted == expect else "WRONG"
        report(f"{label}: expected {'hit' if expect else 'none'}, cmp {'fired' if seen else 'quiet'}, count {int(counted)}: {verdict}")
        errors += (seen != expect) + (counted != expect)
    return errors, columns, windows, code, vth


def main():
    corner = spice.Corner()
    errors = run(corner, corner.directory)[0]
    print(f"hit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
