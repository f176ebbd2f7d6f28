#!/usr/bin/env python3
"""Types out the word-row decks: row_search, flag_glitch and strobe, and the windows that flag_glitch's post reads."""
import json
from pathlib import Path

BITS = 16
WORD = 0x5A3C
REPLICA = 0x36C9  # any stored state works, since both search lines of the replica's last cell rise together
PERIOD = 20.0
EDGE = 0.1
HERE = Path(__file__).resolve().parent


def level(value):
    return "{vdd}" if value else "0"


def pwl(points, edge=EDGE):
    """points: (time in ns, 0 or 1) in order; a step of edge ns at every change."""
    out = [f"0 {level(points[0][1])}"]
    current = points[0][1]
    for time, value in points[1:]:
        if value == current:
            continue
        out.append(f"{time:g}n {level(current)} {time + edge:g}n {level(value)}")
        current = value
    return "pwl(" + " ".join(out) + ")"


def names(prefix):
    return [f"{prefix}{bit}" for bit in range(BITS)]


# The blocks around the row. The whole-macro configuration lists them as cells and puts in its own copies;
# the drawn row's configuration takes them from here, as schematics.
INCLUDES = [f".include ../spice/{block}.sp" for block in ("cam_row", "ml_strobe", "sl_driver", "bl_precharge", "header", "footer")]

COLUMNS = " ".join(names("bl") + names("blb") + names("sl") + names("slb"))
REPLICA_COLUMNS = " ".join(["vdd"] * (2 * BITS) + ["vss"] * (BITS - 1) + ["rsl"] + ["vss"] * (BITS - 1) + ["rsl"])


def stored_state(row, word):
    lines = []
    for bit in range(BITS):
        high = (word >> bit) & 1
        lines.append(f".ic v({row}.xbit{bit}_q)={level(high)} v({row}.xbit{bit}_qb)={level(not high)}")
    return lines


def fixture(keys, searches, stop, iso_pulses=(), first_key_edge=None):
    """Supplies, control, search-line drivers, the row under test, the replica row and ml_strobe.

    keys: (time in ns, key) in order; searches: the cycles with a search; rising edges at k * PERIOD.
    """
    lines = ["* supplies and retention switches, both on",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "xhead sleep vdd vvdd vss header", "xfoot wake vvss vss footer",
             "vsleep sleep_in 0 0", "vwake wake_in 0 {vdd}",
             "xbsleep sleep sleep_in vdd vss sg13g2_buf_8", "xbwake wake wake_in vdd vss sg13g2_buf_8", ""]
    cycles = int(stop // PERIOD) + 1
    gclk, srch, pre_b = [(0, 1)], [(0, 0)], [(0, 0)]
    for cycle in range(cycles):
        rise = cycle * PERIOD
        if cycle:
            gclk.append((rise, 1))
            pre_b.append((rise, 1))
            if cycle in searches:
                srch.append((rise, 1))
        gclk.append((rise + PERIOD / 2, 0))
        srch.append((rise + PERIOD / 2, 0))
        if cycle:
            pre_b.append((rise + PERIOD / 2 + 0.5, 0))
    iso = [(0, 1), (PERIOD / 2, 0)]
    for start, end in iso_pulses:
        iso += [(start, 1), (end, 0)]
    keep = lambda points: [point for point in points if point[0] < stop]
    lines += ["* control through kit buffers, 50 MHz with rising edges every 20 ns",
              "* pre_b releases with the rising edge and restarts 0.5 ns after the falling edge."]
    for name, points in (("gclk", gclk), ("srch", srch), ("pre_b", pre_b), ("iso", iso)):
        lines.append(f"v{name} {name}_in 0 {pwl(keep(points))}")
        lines.append(f"xb{name} {name} {name}_in vdd vss sg13g2_buf_8")
    lines += ["", "* key, changing 1 ns after the rising edge"]
    for bit in range(BITS):
        lines.append(f"vkey{bit} key{bit}_in 0 {pwl([(time, (key >> bit) & 1) for time, key in keys])}")
        lines.append(f"xbkey{bit} key{bit} key{bit}_in vdd vss sg13g2_buf_1")
    lines += ["", "* search-line drivers"]
    lines += [f"xsl{bit} key{bit} gclk srch iso sl{bit} slb{bit} vvdd vss sl_driver" for bit in range(BITS)]
    lines += ["", "* search-line load of the other 15 rows",
              "* One lumped search gate of 15 cells on each line, its drain on vss so the channel is always there,",
              "* and the column wire of 15 rows and 10 um to the driver."]
    for line in names("sl") + names("slb"):
        lines.append(f"xmload_{line} vss {line} vss vss sg13_lv_nmos w=4.5u l=0.13u")
        lines.append(f"xcload_{line} {line} vss cparasitic c=10f")
    lines += ["", "* row under test, with its bitline precharge, an idle word line and the flag load",
              f"xrow {COLUMNS}\n+ wl pre_b strobe iso match ml vdd vvdd vvss vss cam_row"]
    lines += [f"xpc{bit} bl{bit} blb{bit} pre_b vdd bl_precharge" for bit in range(BITS)]
    lines += ["vwl wl_in 0 0", "xbwl wl wl_in vvdd vss sg13g2_buf_1",
              "xlmatch lmatch match vdd vss sg13g2_inv_1", "xcmatch match vss cparasitic c=20f", "",
              "* replica row and strobe",
              f"xreplica {REPLICA_COLUMNS}\n+ vss pre_b vss iso rmatch rml vdd vvdd vvss vss cam_row",
              "xstrobe srch iso rsl rml strobe vvdd vss ml_strobe", "",
              "* strobe load of the other 15 rows: their strobe inverters and latch enables, and the wire",
              "xmstrobe_n vss strobe vss vss sg13_lv_nmos w=6.75u l=0.13u",
              "xmstrobe_p vdd strobe vdd vdd sg13_lv_pmos w=9.0u l=0.13u",
              "xcstrobe strobe vss cparasitic c=10f", ""]
    lines += ["* stored words",
              "* The cells take .ic because the operating point falls back to gmin stepping here, which drops a",
              "* .nodeset and leaves them at their metastable point. The replica's cells are never written, so",
              "* they get a stored state too."]
    lines += stored_state("xrow", WORD) + stored_state("xreplica", REPLICA)
    first = keys[0][1]
    lines += [f".nodeset v(xsl{bit}.keyb)={level(not (first >> bit) & 1)}" for bit in range(BITS)]
    return lines


def split_checks(at):
    """Measures that count the cells of both rows whose nodes lie closer than half the supply."""
    lines = []
    for row in ("xrow", "xreplica"):
        terms = []
        for bit in range(BITS):
            name = f"split_{row[1:]}{bit}"
            lines.append(f".meas tran {name} find par('abs(v({row}.xbit{bit}_q)-v({row}.xbit{bit}_qb))') at={at}")
            terms.append(f"({name} < vdd/2)")
        lines.append(f".meas tran weak_{row[1:]} param='" + " + ".join(terms) + "'")
    lines.append(".meas tran weak_cells param='weak_row + weak_replica'")
    return lines


def split_control():
    """The same check in control lines, for the decks that run their own analyses: an ERROR line voids the run."""
    lines = ["let minsplit = 10"]
    for row in ("xrow", "xreplica"):
        for bit in range(BITS):
            lines += [f"let split = abs(v({row}.xbit{bit}_q)[0] - v({row}.xbit{bit}_qb)[0])",
                      "if split < minsplit", "  let minsplit = split", "end"]
    lines += ["let op_split_v = minsplit", "print op_split_v",
              "if minsplit < v(vdd)[0] / 2", "  echo ERROR: a storage node pair lies closer than half the supply", "end"]
    return lines


def row_search():
    miss_bit = 12
    keys = [(0.0, WORD), (21.0, WORD ^ (1 << miss_bit)), (41.0, WORD), (61.0, ~WORD & 0xFFFF)]
    stop = 96.0
    search_line = f"slb{miss_bit}" if (WORD >> miss_bit) & 1 else f"sl{miss_bit}"
    lines = ["row_search: single-bit-miss search delay of one word row, flags strobed by the replica",
             "* generated by benches/gen_row_benches.py; edit the generator, not this deck", "",
             *INCLUDES, ""]
    lines += fixture(keys, searches={1, 2, 3}, stop=stop)
    lines += ["", f".tran 0.1n {stop:g}n 0 0.5n", "",
              f"* The row holds {WORD:#06x}. Cycles 1 to 3 search exact, single-bit miss on bit {miss_bit} and exact,",
              "* and cycle 4 has no operation while the key changes.",
              f".meas tran sbm_delay trig v({search_line}) val={{vdd/2}} rise=1 td=40n targ v(match) val={{vdd/2}} fall=1 td=40n",
              f".meas tran strobe_delay trig v({search_line}) val={{vdd/2}} rise=1 td=40n targ v(strobe) val={{vdd/2}} rise=1 td=40n",
              ".meas tran vvdd_least min v(vvdd) from=20n to=80n",
              ".meas tran vdd_now find v(vdd) at=1n"]
    checks = [(19.5, 0), (29.5, 1), (39.5, 1), (49.5, 0), (59.5, 0), (69.5, 1), (79.5, 1), (89.5, 1), (95.5, 1)]
    terms = []
    for index, (time, expected) in enumerate(checks):
        lines.append(f".meas tran flag{index} find v(match) at={time:g}n")
        terms.append(f"(flag{index} < vdd/2)" if expected else f"(flag{index} > vdd/2)")
    lines.append(".meas tran row_errors param='" + " + ".join(terms) + "'")
    lines += [""] + split_checks("1n")
    lines += ["",
              "* A wrong flag or a cell that starts near its metastable point divides by zero here, so no delay is",
              "* printed and the run fails rather than report a figure from a broken search.",
              ".meas tran sbm_delay_ns param='sbm_delay*1e9/(row_errors + weak_cells == 0)'",
              ".meas tran strobe_ns param='strobe_delay*1e9'",
              ".meas tran vvdd_droop_mv param='(vdd_now - vvdd_least)*1e3'", "", ".end", ""]
    (HERE / "row_search.sp").write_text("\n".join(lines))


def flag_glitch():
    """Every order of match and miss, and a search right after an iso pulse, flags checked cycle by cycle."""
    far, near = BITS - 1, 0
    plan = [  # cycle, key, flag at the end of the cycle, changes in the cycle
        (1, WORD, 1, 1),
        (2, WORD, 1, 0),
        (3, WORD ^ (1 << far), 0, 1),
        (4, WORD ^ (1 << near), 0, 0),
        (5, WORD, 1, 1),
        (6, None, 0, 1),
        (7, WORD ^ (1 << far), 0, 0),
        (8, WORD, 1, 1),
        (9, WORD, 1, 0),
    ]
    iso_pulse = (6 * PERIOD + 11.0, 6 * PERIOD + 14.0)
    keys = [(0.0, WORD)]
    for cycle, key, _, _ in plan:
        if key is not None and key != keys[-1][1]:
            keys.append(((cycle - 1) * PERIOD + 1.0, key))
    stop = (plan[-1][0] + 1) * PERIOD - 0.5
    searches = {cycle for cycle, key, _, _ in plan if key is not None}
    lines = ["flag_glitch: one row and the replica, match and miss in every order and a search after iso",
             "* generated by benches/gen_row_benches.py; edit the generator, not this deck", "",
             *INCLUDES, ""]
    lines += fixture(keys, searches=searches, stop=stop, iso_pulses=[iso_pulse])
    lines += ["", f"* iso pulses from {iso_pulse[0]:g} to {iso_pulse[1]:g} ns, in the low phase of cycle 6", ""]
    lines += ["", ".control", f"tran 0.05n {stop:g}n 0 0.2n"] + split_control() + [
              "set wr_singlescale", "set wr_vecnames", "wrdata flag_glitch.waves v(vdd) v(match) v(strobe) v(ml) v(rml)",
              ".endc", ".end", ""]
    (HERE / "flag_glitch.sp").write_text("\n".join(lines))
    windows = [{"from_ns": cycle * PERIOD, "to_ns": min((cycle + 1) * PERIOD, stop), "level": flag, "changes": changes}
               for cycle, _, flag, changes in plan]
    windows.insert(0, {"from_ns": 1.0, "to_ns": PERIOD, "level": 0, "changes": 0})
    (HERE / "flag_glitch.checks.json").write_text(json.dumps({"windows": windows}, indent=1) + "\n")


def strobe():
    """One single-bit miss on the bit farthest from the sense: the row's own sense crossing against the strobe."""
    far = BITS - 1
    keys = [(0.0, WORD ^ (1 << far))]
    stop = 25.0
    search_line = f"slb{far}" if (WORD >> far) & 1 else f"sl{far}"
    lines = ["strobe: strobe margin over the row's own single-bit-miss sense crossing, with mismatch",
             "* generated by benches/gen_row_benches.py; edit the generator, not this deck", "",
             *INCLUDES, ""]
    lines += fixture(keys, searches={1}, stop=stop)
    lines += ["",
              "* The row's trip point is found after the transient with ml and the strobe forced through these",
              "* resistors, which are open during the transient.",
              "rforce_ml ml ml_force 1e12", "vforce_ml ml_force 0 0",
              "rforce_strobe strobe strobe_force 1e12", "vforce_strobe strobe_force 0 {vdd}", ""]
    lines += ["", ".control", f"tran 0.02n {stop:g}n 0 0.1n"] + split_control() + [
              "let supply = v(vdd)[0]", "let half = supply / 2",
              "meas tran strobe_at when v(strobe)=$&half rise=1 td=20n",
              f"meas tran edge_at when v({search_line})=$&half rise=1 td=20n",
              "* trip point: ml swept down with the strobe held high, match falls through half the supply",
              "alter rforce_ml = 1", "alter rforce_strobe = 1",
              "let sweep_step = -0.002", "dc vforce_ml $&supply 0 $&sweep_step",
              "let half = v(vdd)[0] / 2",
              "meas dc trip_v find v(ml_force) when v(match)=$&half fall=1",
              "setplot tran1",
              "let trip_v = dc1.trip_v",
              "meas tran cross_at when v(ml)=$&trip_v fall=1 td=20n",
              "let margin_ps = (strobe_at - cross_at) * 1e12",
              "let strobe_ns = (strobe_at - edge_at) * 1e9",
              "let sense_ns = (cross_at - edge_at) * 1e9",
              "print trip_v strobe_ns sense_ns margin_ps",
              ".endc", ".end", ""]
    (HERE / "strobe.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    row_search()
    flag_glitch()
    strobe()
