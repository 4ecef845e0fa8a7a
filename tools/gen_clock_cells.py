# ==============================================================================
# gen_clock_cells.py    writes the clock buffer, divider and demux cells
# ==============================================================================
"""Write spice/rx_clkbuf.sp, spice/rx_clkdiv.sp and spice/rx_demux.sp.

Run from the project root as 'python3 tools/gen_clock_cells.py spice'.

Each cell is one flat subcircuit, so the flip-flops and gates are expanded
here from a few templates.
"""

import sys
from pathlib import Path

RULE = "* " + "=" * 78
NORN, NORP = 2, 5
DRV1N, DRV1P = 2, 3
SUBRULE = "* " + "-" * 78


class Cell:
    def __init__(self, name, description, ports):
        self.name = name
        self.description = description
        self.ports = ports
        self.body = []
        self.index = 0
        self.nets = []
        self.fins = {}
        self.fresh = False

    # --------------------------------------------------------------------------
    # Text
    # --------------------------------------------------------------------------
    def section(self, title):
        self.body += ["", SUBRULE, f"* {title}", SUBRULE]
        self.fresh = True

    def label(self, text):
        self.body += ["", f"* {text}"]

    def note(self, *lines):
        lead = [] if self.fresh else [""]
        self.body += lead + [f"* {line}" for line in lines]

    def net(self, *names):
        for name in names:
            if name not in self.nets and name not in ("vdd", "vss"):
                self.nets.append(name)

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------
    def device(self, name, kind, drain, gate, source, fins, reason):
        self.index += 1
        self.fresh = False
        body = "vss" if kind == "nmos_lvt" else "vdd"
        key = f"delvtrand={{dvt(lrxkey(mkey,{self.index}),{fins})}}"
        self.body.append(
            f"{name:<16} {drain:<11} {gate:<11} {source:<11} {body:<4} {kind} "
            f"l=20n nfin={fins:<2} {key:<36} $ {reason}")
        self.fins[gate] = self.fins.get(gate, 0) + fins

    def nmos(self, name, drain, gate, source, fins, reason):
        self.device("N" + name, "nmos_lvt", drain, gate, source, fins, reason)

    def pmos(self, name, drain, gate, source, fins, reason):
        self.device("N" + name, "pmos_lvt", drain, gate, source, fins, reason)

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------
    def inv(self, name, a, y, n, p, reason):
        self.pmos(f"{name}_p", y, a, "vdd", p, reason)
        self.nmos(f"{name}_n", y, a, "vss", n, reason)
        self.net(y)

    def nor2(self, name, a, b, y, n, p, reason):
        mid = f"{name}_x"
        self.pmos(f"{name}_pa", mid, a, "vdd", p, reason)
        self.pmos(f"{name}_pb", y, b, mid, p, reason)
        self.nmos(f"{name}_na", y, a, "vss", n, reason)
        self.nmos(f"{name}_nb", y, b, "vss", n, reason)
        self.net(mid, y)

    def nand2(self, name, a, b, y, n, p, reason):
        mid = f"{name}_x"
        self.pmos(f"{name}_pa", y, a, "vdd", p, reason)
        self.pmos(f"{name}_pb", y, b, "vdd", p, reason)
        self.nmos(f"{name}_na", y, a, mid, n, reason)
        self.nmos(f"{name}_nb", mid, b, "vss", n, reason)
        self.net(mid, y)

    def passgate(self, name, a, y, on_n, on_p, n, p, reason):
        self.nmos(f"{name}_n", y, on_n, a, n, reason)
        self.pmos(f"{name}_p", y, on_p, a, p, reason)
        self.net(y)

    def tristate(self, name, a, y, enable, enable_b, reason):
        self.pmos(f"{name}_pa", f"{name}_xp", a, "vdd", 1, reason)
        self.pmos(f"{name}_pe", y, enable_b, f"{name}_xp", 1, reason)
        self.nmos(f"{name}_ne", y, enable, f"{name}_xn", 1, reason)
        self.nmos(f"{name}_na", f"{name}_xn", a, "vss", 1, reason)
        self.net(f"{name}_xp", f"{name}_xn")

    def flop(self, name, d, q, clk, clk_b, reset=None, reset_b=None,
             out_n=1, out_p=1):
        """Static master-slave flop, rising edge of clk, q follows d.

        With reset asserted (reset high, reset_b low) q is low at once and
        the master holds the same state, so q stays low on release.
        """
        m1, m2, s1 = f"{name}_m", f"{name}_mb", f"{name}_s"
        why_pass = "pass gate, 1 fin, tcq under 3 FO4 ss table"
        why_latch = "latch inverter, FO2 into 2 fins"
        why_keep = "keeper, minimum so the pass gate overrides"
        self.passgate(f"{name}_tm", d, m1, clk_b, clk, 1, 1, why_pass)
        if reset is None:
            self.inv(f"{name}_im", m1, m2, 1, 1, why_latch)
        else:
            self.nand2(f"{name}_im", m1, reset_b, m2, 1, 1, why_latch)
        self.tristate(f"{name}_km", m2, m1, clk, clk_b, why_keep)
        self.passgate(f"{name}_ts", m2, s1, clk, clk_b, 1, 1, why_pass)
        why_out = why_latch if out_n == 1 else f"output, FO4 into {4 * (out_n + out_p)} fins"
        if reset is None:
            self.inv(f"{name}_is", s1, q, out_n, out_p, why_out)
        else:
            self.nor2(f"{name}_is", s1, reset, q, out_n, 2 * out_p,
                      "series PMOS doubled for equal q edges")
        self.tristate(f"{name}_ks", q, s1, clk_b, clk, why_keep)
        self.net(m1, m2, s1, q)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------
    def text(self):
        lines = [RULE, f"* {self.name}.sp    {self.description}", RULE,
                 "* Generated by tools/gen_clock_cells.py. Edit the generator, not this file."]
        head = f".subckt {self.name}"
        lines.append(f"{head} {' '.join(self.ports)} mkey=1")
        lines += self.body
        lines += ["", SUBRULE, "* Wire loads", SUBRULE]
        width = max(len(n) for n in self.nets) + 4
        for net in self.nets:
            lines.append(f"{'Cw_' + net:<{width}} {net:<{width - 3}} vss {{0.15f*cscale*wire}}")
        lines += ["", f".ends {self.name}", ""]
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# rx_clkbuf
# ------------------------------------------------------------------------------
def clkbuf():
    cell = Cell("rx_clkbuf", "gated and free-running CMOS clock buffers",
                ["ckin_p", "ckin_n", "pd", "ck_e", "ck_o", "ckr_e", "ckr_o",
                 "vdd", "vss"])
    phases = (("e", "ckin_p", "o"), ("o", "ckin_n", "e"))

    cell.section("Input inverters")
    for ph, pin, _ in phases:
        cell.inv(f"in_{ph}", pin, f"ckb_{ph}", 4, 5,
                 "FO3 into 30 fins, 8.1 ps FO4 tt table")

    cell.section("Gate retiming")
    cell.note("pd is asynchronous. Two flops clocked on the falling edge of each",
              "phase move the stop signal only while that phase is low, so the",
              "gate below never cuts a pulse. The first flop absorbs metastability.")
    for ph, _, other in phases:
        cell.label(f"stop_{ph}")
        cell.flop(f"sync1_{ph}", "pd", f"sync_{ph}", f"ckb_{ph}", f"ckb_{other}")
        cell.flop(f"sync2_{ph}", f"sync_{ph}", f"stop_{ph}", f"ckb_{ph}", f"ckb_{other}")

    cell.section("Gated branch")
    cell.note("The NOR passes the clock while stop is low and holds the output low",
              "otherwise. stop only moves while ckb is high.")
    for ph, _, _ in phases:
        cell.label(f"ck_{ph}")
        cell.nor2(f"gate_{ph}", f"ckb_{ph}", f"stop_{ph}", f"x_{ph}", NORN, NORP,
                  "series PMOS of 5 fins for equal edges")
        cell.inv(f"drv1_{ph}", f"x_{ph}", f"y_{ph}", DRV1N, DRV1P,
                 "FO3 into 16 fins, 8.1 ps FO4 tt table")
        cell.inv(f"drv2_{ph}", f"y_{ph}", f"ck_{ph}", 7, 9,
                 "FO4 into 64 fins of slicer and demux clock")

    cell.section("Free-running branch")
    cell.note("A copy of the gated branch with the stop input tied low. The divider",
              "takes only 8 fins, so gate capacitors make up the slicer and demux",
              "load and the two branches keep the same delay.")
    for ph, _, _ in phases:
        cell.label(f"ckr_{ph}")
        cell.nor2(f"free_{ph}", f"ckb_{ph}", "vss", f"xr_{ph}", NORN, NORP,
                  "copy of the gate NOR for delay match")
        cell.inv(f"drr1_{ph}", f"xr_{ph}", f"yr_{ph}", DRV1N, DRV1P,
                 "copy of drv1 for delay match")
        cell.inv(f"drr2_{ph}", f"yr_{ph}", f"ckr_{ph}", 7, 9,
                 "copy of drv2 for delay match")
        cell.nmos(f"dum_{ph}_n", "vss", f"ckr_{ph}", "vss", 28,
                  "56 fins of dummy gate, slicer and demux load less divider")
        cell.pmos(f"dum_{ph}_p", "vdd", f"ckr_{ph}", "vdd", 28,
                  "56 fins of dummy gate, slicer and demux load less divider")
    return cell


# ------------------------------------------------------------------------------
# rx_clkdiv
# ------------------------------------------------------------------------------
def clkdiv():
    cell = Cell("rx_clkdiv", "synchronous divide by two and four",
                ["ckr_e", "ckr_o", "rst", "ck2", "ck4", "ck4_out", "vdd", "vss"])

    cell.section("Reset")
    cell.inv("rst_inv", "rst", "rst_b", 1, 1, "FO4 into 4 fins")

    cell.section("Counter")
    cell.note("Both flops take the rising edge of ckr_e, with ckr_o as its",
              "complement. ck4 toggles while ck2 is low, so every ck4 edge comes",
              "with a rising ck2 edge.")
    cell.label("divide by two")
    cell.flop("f2", "q2_b", "q2", "ckr_e", "ckr_o", "rst", "rst_b")
    cell.inv("q2_inv", "q2", "q2_b", 1, 1, "FO3 into 4 fins")

    cell.label("toggle select, q4 xnor q2")
    cell.passgate("sel_hold", "q4", "t4", "q2", "q2_b", 1, 1,
                  "pass gate, 1 fin, FO2 into flop input")
    cell.passgate("sel_flip", "q4_b", "t4", "q2_b", "q2", 1, 1,
                  "pass gate, 1 fin, FO2 into flop input")
    cell.inv("q4_inv", "q4", "q4_b", 1, 1, "FO3 into 4 fins")

    cell.label("divide by four")
    cell.flop("f4", "t4", "q4", "ckr_e", "ckr_o", "rst", "rst_b")

    cell.section("Output buffers")
    cell.note("ck2 and ck4 get equal buffers so their edges stay together at the",
              "demux. ck4_out drives about 10 fF of logic clock input.")
    cell.inv("b2a", "q2", "ck2_x", 1, 2, "FO3 into 7 fins")
    cell.inv("b2b", "ck2_x", "ck2", 3, 4, "FO3 into two demux clock inputs")
    cell.inv("b4a", "q4", "ck4_x", 1, 2, "FO3 into 7 fins")
    cell.inv("b4b", "ck4_x", "ck4", 3, 4, "FO3 into two demux clock inputs")
    cell.inv("bo1", "q4", "out_1", 1, 1, "FO3 into 5 fins")
    cell.inv("bo2", "out_1", "out_2", 2, 3, "FO3 into 14 fins")
    cell.inv("bo3", "out_2", "out_3", 6, 8, "FO3 into 40 fins")
    cell.inv("bo4", "out_3", "ck4_out", 18, 22, "FO4 into 10 fF, 8.1 ps FO4 tt table")
    return cell


# ------------------------------------------------------------------------------
# rx_demux
# ------------------------------------------------------------------------------
def demux():
    ports = ["d_e", "d_o", "ck_e", "ck_o", "ck2", "ck4"] + \
        [f"q_{i}" for i in range(7, -1, -1)] + ["vdd", "vss"]
    cell = Cell("rx_demux", "retimed 2:8 demultiplexer", ports)

    cell.section("Retiming on ck_e and ck_o")
    cell.note("d_e moves about 35 ps after ck_e rises and d_o 35 ps after ck_o",
              "rises, so each is taken on the other clock. The even bit is moved",
              "once more, so a whole pair changes just after ck_e rises.")
    cell.flop("e1", "d_e", "e1", "co", "co_b")
    cell.flop("e2", "e1", "e2", "ce", "ce_b")
    cell.flop("o0", "d_o", "o0", "ce", "ce_b")

    cell.section("Local clocks")
    cell.note("Each flop takes a true and a complement made here from one clock, so",
              "the flops stay static when pd holds ck_e and ck_o both low.")
    cell.inv("ce_inv1", "ck_e", "ce_b", 2, 2, "FO3 into 11 fins")
    cell.inv("ce_inv2", "ce_b", "ce", 1, 2, "FO3 into 8 fins")
    cell.inv("co_inv1", "ck_o", "co_b", 2, 2, "same input as ce_inv1 for equal clock loads")
    cell.inv("co_inv2", "co_b", "co", 1, 1, "FO2 into 4 fins")
    cell.note("Two extra stages on ck2 and ck4 move their sampling edges about 20 ps",
              "later, nearer the middle of the pair from the retiming stage.")
    cell.inv("c2_dly1", "ck2", "c2_d1", 1, 1, "delay stage, FO2 into 2 fins")
    cell.inv("c2_dly2", "c2_d1", "c2_d2", 1, 1, "delay stage, FO7 into 7 fins")
    cell.inv("c2_inv1", "c2_d2", "c2_b", 3, 4, "FO4 into 31 fins")
    cell.inv("c2_inv2", "c2_b", "c2", 3, 4, "FO4 into 24 fins")
    cell.inv("c4_dly1", "ck4", "c4_d1", 1, 1, "delay stage, FO2 into 2 fins")
    cell.inv("c4_dly2", "c4_d1", "c4_d2", 1, 2, "delay stage, FO4 into 13 fins")
    cell.inv("c4_inv1", "c4_d2", "c4_b", 6, 7, "FO4 into 59 fins")
    cell.inv("c4_inv2", "c4_b", "c4", 5, 6, "FO4 into 48 fins")

    cell.section("Pairs on ck2")
    cell.note("c2 moves about 60 ps (tt) to 75 ps (ss) after ck_e rises, well inside",
              "the 160 ps for which a pair holds. The pair taken on the rising edge",
              "is moved to the falling edge, so four bits change together just after",
              "ck2 falls.")
    cell.flop("a0", "e2", "a0", "c2", "c2_b")
    cell.flop("a1", "o0", "a1", "c2", "c2_b")
    cell.flop("s0", "a0", "s0", "c2_b", "c2")
    cell.flop("s1", "a1", "s1", "c2_b", "c2")
    cell.flop("s2", "e2", "s2", "c2_b", "c2")
    cell.flop("s3", "o0", "s3", "c2_b", "c2")

    cell.section("Word on ck4")
    cell.note("ck4 moves with the rising edge of ck2, half a ck2 period away from",
              "the pairs above. The earlier four bits are held on the rising edge",
              "and all eight are launched on the falling edge.")
    for i in range(4):
        cell.flop(f"h{i}", f"s{i}", f"h{i}", "c4", "c4_b")
    for i in range(8):
        src = f"h{i}" if i < 4 else f"s{i - 4}"
        cell.flop(f"w{i}", src, f"q_{i}", "c4_b", "c4", out_n=2, out_p=2)
    return cell


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: gen_clock_cells.py FOLDER")
    root = Path(sys.argv[1])
    for build in (clkbuf, clkdiv, demux):
        cell = build()
        (root / f"{cell.name}.sp").write_text(cell.text())
        print(cell.name, cell.index, "devices")
        print("  gate fins on clocks:",
              {k: v for k, v in cell.fins.items()
               if k.startswith(("ck", "c2", "c4", "ckb"))})


if __name__ == "__main__":
    main()
