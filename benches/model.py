"""Model bench: block runs at one corner, the real-number model in d_cosim, and the transistor access time.

Run by signoff from the project's root as a command bench; works in $SIGNOFF_DIR and prints `name = value`.
"""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())

from measure import model, patterns, post, stimulus  # noqa: E402
from measure.wave import MeasureError, read_wrdata  # noqa: E402

ROOT = os.getcwd()
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL_SOURCES = ("rtl/curkey_ctrl.sv", "rtl/curkey_model.sv")
CTRL_NETLISTS = ("build/ctrl/curkey_ctrl_cells.spice", "build/ctrl/curkey_ctrl.spice")
STIMULUS = "build/stimulus/read_access.spice"
SIMULATIONS_AT_ONCE = 3

# The model is compared with the transistor read access only where its agreement row stands. Elsewhere the
# bench runs the block decks and the model alone, which is all that the leakage row needs.
COMPARED_AT = ("tt",)

EDGE = stimulus.EDGE
PERIOD = stimulus.PERIOD
SETUP = stimulus.SETUP
HOLD = stimulus.HOLD
SETTLE = stimulus.LEAKAGE_SETTLE
WINDOW = stimulus.LEAKAGE_WINDOW
CLOCK_RESISTANCE = stimulus.CLOCK_RESISTANCE
PIN_RESISTANCE = stimulus.PIN_RESISTANCE

COLUMNS = 16


class BenchError(Exception):
    pass


def log(message):
    sys.stderr.write("model: %s\n" % message)


# Piecewise-linear sources
def corners(initial, changes):
    """Corner points from (centre, level, duration) changes of a 0/1 signal."""
    points = [(0.0, initial)]
    for centre, level, duration in sorted(changes):
        if level == points[-1][1]:
            continue
        start = centre - duration / 2
        if start <= points[-1][0]:
            raise ValueError("edges overlap at %.4g s" % centre)
        points.append((start, points[-1][1]))
        points.append((centre + duration / 2, level))
    return points


def source(name, node, points, resistance):
    words = ["%.5gn %s" % (instant * 1e9, "{vdd}" if level else "0") for instant, level in points]
    lines = ["v%s %s_source 0 pwl(" % (name, node)]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines.append("+ )")
    lines.append("r%s %s_source %s %g" % (name, node, node, resistance))
    return lines


def steps(initial, changes, duration=EDGE):
    return corners(initial, [(centre, level, duration) for centre, level in changes])


def header(paths, title):
    return ["* %s" % title, ".include %s" % paths["header"]]


def control(waves, vectors):
    return [".control", "set num_threads=1", "save %s" % " ".join(vectors), "run", "set wr_singlescale",
            "set wr_vecnames", "wrdata %s %s" % (waves, " ".join(vectors)), "rusage all", ".endc", ".end"]


# Decoder, precharge generator, delay biases and chains
# Reads as (edge, word, delay code): both far words at the default code, then the other three codes. Port B
# reads the other far word in the same cycles, as in read_access, so both ports' edges come from one run.
DECODER_READS = ((10e-9, 15, 0b01), (20e-9, 0, 0b01), (30e-9, 15, 0b00), (40e-9, 15, 0b10), (50e-9, 15, 0b11))
DECODER_READS_B = tuple((at, 15 - word, code) for at, word, code in DECODER_READS)
STOP_LOW = 60e-9 - SETUP
STOP_LOW_WINDOW = (STOP_LOW + SETTLE, STOP_LOW + SETTLE + WINDOW)
WAKE = STOP_LOW_WINDOW[1] + stimulus.LEAKAGE_GAP
STOP_HIGH_EDGE = 90e-9
STOP_HIGH_WINDOW = (STOP_HIGH_EDGE + HOLD + SETTLE, STOP_HIGH_EDGE + HOLD + SETTLE + WINDOW)
WRITE_STOP_EDGE = 125e-9
WRITE_STOP_WINDOW = (WRITE_STOP_EDGE + HOLD + SETTLE, WRITE_STOP_EDGE + HOLD + SETTLE + WINDOW)
DECODER_END = WRITE_STOP_WINDOW[1] + 0.5e-9

# Loads of the array and the foot of the columns, as the critical view and the macro give them
WORD_LINE_NOTE = """\
* each read word line: sixteen read gates, 42.2 fF across the array and 2.6 fF in the drawn column
* each write word line: 32 access gates, 39.8 fF and 2.5 fF"""
WORD_LINE_LOADS = """\
xrwlgate{n} 0 rwl{n} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwl{n} rwl{n} 0 44.9f
xwwlgate{n} 0 wwl{n} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=17.6 nf=1 ad=5.104 as=5.104 pd=35.78 ps=35.78
cwwl{n} wwl{n} 0 42.3f"""

PERIPHERY_LOADS = """\
* PREB: 32 precharge gates, 112.0 fF across the array and 7.0 fF in the drawn column
xprebgate vdd_load preb vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=26.88 nf=1 ad=7.8 as=7.8 pd=54.34 ps=54.34
cpreb preb 0 119.0f
* T: 32 transmission-gate NMOS and 32 hold PMOS, 98.2 fF and 6.1 fF
xtn 0 t 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp vdd_load t vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct t 0 104.4f
* TB: 32 transmission-gate PMOS, 120.0 fF and 7.5 fF
xtbp vdd_load tb vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ctb tb 0 127.5f
* LE: sixteen output latches, 1.26 um of NMOS and of PMOS gate each, and 15 fF
xlen 0 latch_enable 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20.16 nf=1 ad=5.85 as=5.85 pd=40.9 ps=40.9
xlep vdd_load latch_enable vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=20.16 nf=1 ad=5.85 as=5.85 pd=40.9 ps=40.9
cle latch_enable 0 15f
* WDRV: sixteen write drivers, 1.3 um of NMOS and 0.84 um of PMOS gate each, and 15 fF
xwdrvn 0 wdrv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20.8 nf=1 ad=6.03 as=6.03 pd=42.2 ps=42.2
xwdrvp vdd_load wdrv vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
cwdrv wdrv 0 15f
* OPEN: the clkinv_4 ahead of the address and data latches and three enable latches in curkey_ctrl, and 10 fF
xopenn 0 open_latches 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.94 nf=1 ad=0.853 as=0.853 pd=6.46 ps=6.46
xopenp vdd_load open_latches vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=7.92 nf=1 ad=2.3 as=2.3 pd=16.42 ps=16.42
copen open_latches 0 10f"""

# Port B's read word lines and the nets of its read path, loaded like port A's
PORT_B_WORD_LINE_LOADS = """\
xrwlbgate{n} 0 rwlb{n} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
crwlb{n} rwlb{n} 0 40.8f"""

PORT_B_LOADS = """\
* port B: PREB_B, T_B, TB_B and LE_B with port A's gates and port B's own wires
xprebgate_b vdd_load preb_b vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=26.88 nf=1 ad=7.8 as=7.8 pd=54.34 ps=54.34
cpreb_b preb_b 0 117.3f
xtn_b 0 t_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
xtp_b vdd_load t_b vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.3 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ct_b t_b 0 104.9f
xtbp_b vdd_load tb_b vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=13.44 nf=1 ad=3.9 as=3.9 pd=27.46 ps=27.46
ctb_b tb_b 0 121.4f
xlen_b 0 latch_enable_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=20.16 nf=1 ad=5.85 as=5.85 pd=40.9 ps=40.9
xlep_b vdd_load latch_enable_b vdd_load vdd_load sky130_fd_pr__pfet_01v8_hvt l=0.15 w=20.16 nf=1 ad=5.85 as=5.85 pd=40.9 ps=40.9
cle_b latch_enable_b 0 15f"""

DECODER_VECTORS = ("v(clk)", "v(rwl0)", "v(rwl15)", "v(rq)", "v(t)", "v(tb)", "v(preb)", "v(latch_enable)",
                   "v(rwlb0)", "v(rwlb15)", "v(rq_b)", "v(t_b)", "v(tb_b)", "v(preb_b)", "v(latch_enable_b)",
                   "v(open_latches)", "i(vperiphery)", "i(vbias)", "i(vbias_b)")


def decoder_deck(paths):
    lines = header(paths, "Curkey model bench: decoder, precharge generator, delay biases and chains")
    lines.append(".include %s" % paths["netlist"])
    lines += ["", "* periphery, each bias and the loads on their own supplies",
              "vperiphery vdd 0 {vdd}", "vbias vdd_bias 0 {vdd}", "vbias_b vdd_bias_b 0 {vdd}",
              "vload vdd_load 0 {vdd}"]

    clock = [(at, 1) for at, _, _ in DECODER_READS] + [(at + PERIOD / 2, 0) for at, _, _ in DECODER_READS]
    clock += [(STOP_HIGH_EDGE, 1), (WRITE_STOP_EDGE - PERIOD / 2, 0), (WRITE_STOP_EDGE, 1)]
    enable = [(STOP_LOW, 0), (WAKE, 1)]
    address = []
    address_b = []
    code = []
    for (at, word, delay_code), (_, word_b, _) in zip(DECODER_READS, DECODER_READS_B):
        address.append((at - SETUP, word))
        address_b.append((at - SETUP, word_b))
        code.append((at - SETUP, delay_code))
    address.append((STOP_LOW, 0))
    address_b.append((STOP_LOW, 15))
    code.append((STOP_LOW, 0b01))

    # Both ports' enables move together. RE and REB fall just after the read at STOP_HIGH_EDGE and the clock
    # stays high, so the latched REL and RELB stay high with the pins low, as after a read that stops the
    # clock. The last edge is a write with both read enables high, which latches every enable high, and
    # again the pins fall and the clock stays high.
    lines += ["", "* clock and the latched inputs through their source resistance"]
    lines += source("clock", "clk", steps(0, clock), CLOCK_RESISTANCE)
    read_pin = [(STOP_HIGH_EDGE + HOLD, 0), (WRITE_STOP_EDGE - PERIOD / 2, 1), (WRITE_STOP_EDGE + HOLD, 0)]
    for suffix, name in (("", ""), ("b", "_b")):
        lines += source("read_enable" + name, "re" + suffix, steps(1, enable + read_pin), PIN_RESISTANCE)
        lines += source("read_latched" + name, "rel" + suffix, steps(1, enable), PIN_RESISTANCE)
    lines += source("write_latched", "wel", steps(0, [(WRITE_STOP_EDGE - SETUP, 1)]), PIN_RESISTANCE)
    for bit in range(4):
        for name, pin, changes, reads in (("address", "a", address, DECODER_READS),
                                          ("address_b", "ab", address_b, DECODER_READS_B)):
            levels = [(at, (word >> bit) & 1) for at, word in changes]
            lines += source("%s%d" % (name, bit), "%s%d" % (pin, bit), steps((reads[0][1] >> bit) & 1, levels),
                            PIN_RESISTANCE)
    for bit in range(2):
        changes = [(at, (value >> bit) & 1) for at, value in code]
        lines += source("delay%d" % bit, "dly%d" % bit, steps((0b01 >> bit) & 1, changes), PIN_RESISTANCE)

    # Port B's decoder and chain share the periphery's supply with port A's, and its bias has its own.
    word_lines = " ".join("rwl%d" % n for n in range(16))
    write_lines = " ".join("wwl%d" % n for n in range(16))
    port_b_lines = " ".join("rwlb%d" % n for n in range(16))
    lines += ["", "xprecharge clk rel wel rq wq relb rq_b preb latch_enable rclk wclk wdrv open_latches "
              "preb_b latch_enable_b rclk_b vdd 0 curkey_precharge_gen",
              "xdecoder a0 a1 a2 a3 rclk wclk %s %s rq rqb wq vdd 0 curkey_decoder" % (word_lines, write_lines),
              "xbias re rel wel t vbn vbp vdd_bias 0 curkey_delay_bias",
              "xchain rq rqb vbn vbp dly0 dly1 t tb vdd 0 curkey_delay_chain",
              "xdecoder_b ab0 ab1 ab2 ab3 rclk_b %s rq_b rqb_b vdd 0 curkey_read_decoder" % port_b_lines,
              "xbias_b reb relb wel t_b vbn_b vbp_b vdd_bias_b 0 curkey_delay_bias",
              "xchain_b rq_b rqb_b vbn_b vbp_b dly0 dly1 t_b tb_b vdd 0 curkey_delay_chain", ""]
    lines += WORD_LINE_NOTE.splitlines()
    for n in range(16):
        lines += WORD_LINE_LOADS.format(n=n).splitlines()
    for n in range(16):
        lines += PORT_B_WORD_LINE_LOADS.format(n=n).splitlines()
    lines += PERIPHERY_LOADS.splitlines()
    lines += PORT_B_LOADS.splitlines()
    lines += ["", ".options klu method=gear", ".tran 5p %.4gn 0 10p" % (DECODER_END * 1e9)]
    lines += control("decoder.txt", DECODER_VECTORS)
    return "\n".join(lines) + "\n"


# Extracted column with its write driver and output latches
# Words 0 and 15 are written with ones and read in turn at these virtual edges, replaying the decoder's edges,
# port B reading the other word as it did in the decoder deck
COLUMN_READS = ((12e-9, 0), (22e-9, 15))
COLUMN_READS_B = tuple((at, 15 - word) for at, word in COLUMN_READS)
COLUMN_WRITES = (  # (word-line rise, fall, words, data)
    (1e-9, 4e-9, "all", 0), (5e-9, 8e-9, "far", 1),
    (32e-9, 35e-9, "all", 0), (57e-9, 60e-9, "all", 1))
DRIVE_LEAD = 0.2e-9
COLUMN_WINDOWS = tuple((end + DRIVE_LEAD + SETTLE, end + DRIVE_LEAD + SETTLE + WINDOW)
                       for start, end, words, data in COLUMN_WRITES[2:])
COLUMN_END = COLUMN_WINDOWS[-1][1] + 0.5e-9
COLUMN_VECTORS = ("v(rwl0)", "v(rwl15)", "v(xcolumn.lbl0)", "v(xcolumn.lbl1)", "v(gbl)", "v(q)", "v(t)",
                  "v(rwlb0)", "v(rwlb15)", "v(xcolumn.lbl_b0)", "v(xcolumn.lbl_b1)", "v(gbl_b)", "v(qb)", "v(t_b)",
                  "i(vcolumn)", "i(vdriver)", "i(vlatch)")


def replay_sources(edges, reads, port):
    """Sources of one port's precharge, keeper enables, latch enable and far word lines, from its decoder edges."""
    names = model.DECODER_PORT_NETS[port]
    suffix = "" if port == "a" else "_b"
    replay = {net: [] for net in model.DECODER_NETS}
    word_line = {0: [], 15: []}
    for at, word in reads:
        fall = at + PERIOD / 2
        for net in model.DECODER_NETS:
            (up, up_duration), (down, down_duration) = edges[word][net]
            high = 0 if net == "tb" else 1
            changes = [(at + up, high, up_duration / 0.8), (fall + down, 1 - high, down_duration / 0.8)]
            (word_line[word] if net == "rwl" else replay[net]).extend(changes)
    lines = source("precharge" + suffix, names["preb"], corners(0, replay["preb"]), PIN_RESISTANCE)
    lines += source("enable" + suffix, names["t"], corners(0, replay["t"]), PIN_RESISTANCE)
    lines += source("enable_bar" + suffix, names["tb"], corners(1, replay["tb"]), PIN_RESISTANCE)
    lines += source("latch_enable" + suffix, names["latch_enable"], corners(0, replay["latch_enable"]),
                    PIN_RESISTANCE)
    for word in (0, 15):
        lines += source("read_far%s%d" % (suffix, word), names["rwl"].format(word=word),
                        corners(0, word_line[word]), PIN_RESISTANCE)
    return lines


def column_deck(paths, edges, edges_b):
    """edges, edges_b: for words 0 and 15, as decoder_figures gives them for port A and port B."""
    lines = header(paths, "Curkey model bench: extracted column with its write driver and output latches")
    lines.append(".include %s" % paths["netlist"])
    lines += ["", "* column, write driver and output latches on their own supplies",
              "vcolumn vdd_column 0 {vdd}", "vdriver vdd_driver 0 {vdd}", "vlatch vdd_latch 0 {vdd}"]

    # Each net follows the decoder deck's edge of the same read, delay and duration alike. A linear ramp
    # spends 80 % of its time between 10 and 90 %.
    lines += ["", "* both ports' precharge, keeper enables and latch enable replayed from the decoder deck"]
    lines += replay_sources(edges, COLUMN_READS, "a")
    lines += replay_sources(edges_b, COLUMN_READS_B, "b")
    lines += ["rread_idle rwl_idle 0 %g" % PIN_RESISTANCE]

    far = []
    rest = []
    drive = []
    data = []
    for start, end, words, value in COLUMN_WRITES:
        far += [(start, 1), (end, 0)]
        if words == "all":
            rest += [(start, 1), (end, 0)]
        drive += [(start - DRIVE_LEAD, 1), (end + DRIVE_LEAD, 0)]
        data.append((start - 2 * DRIVE_LEAD, value))
    lines += ["", "* writes through the write driver"]
    lines += source("write_far", "wwl_far", steps(0, far), PIN_RESISTANCE)
    lines += source("write_rest", "wwl_rest", steps(0, rest), PIN_RESISTANCE)
    lines += source("write_drive", "wdrv", steps(0, drive), PIN_RESISTANCE)
    lines += source("data", "d", steps(0, data), PIN_RESISTANCE)

    read_lines = ["rwl0"] + ["rwl_idle"] * 14 + ["rwl15"]
    port_b_lines = ["rwlb0"] + ["rwl_idle"] * 14 + ["rwlb15"]
    write_lines = ["wwl_far"] + ["wwl_rest"] * 14 + ["wwl_far"]
    lines += ["", "xcolumn %s %s %s wbl wblb preb t tb preb_b t_b tb_b gbl gbl_b vdd_column 0 curkey_column"
              % (" ".join(read_lines), " ".join(port_b_lines), " ".join(write_lines)),
              "xdriver d wdrv wbl wblb vdd_driver 0 curkey_write_driver",
              "xlatch gbl latch_enable q vdd_latch 0 curkey_out_latch",
              "xlatch_b gbl_b latch_enable_b qb vdd_latch 0 curkey_out_latch",
              "cq q 0 20f",
              "cqb qb 0 20f"]
    lines += ["", ".options klu method=gear", ".tran 5p %.4gn 0 10p" % (COLUMN_END * 1e9)]
    lines += control("column.txt", COLUMN_VECTORS)
    return "\n".join(lines) + "\n"


# Input latches at rest: open, reset released, pins low
LOGIC_WINDOW = (SETTLE, SETTLE + WINDOW)


def logic_deck(paths):
    lines = header(paths, "Curkey model bench: input latches at rest")
    lines += [".include %s" % os.path.join(ROOT, name) for name in CTRL_NETLISTS]
    lines += ["", "vlogic vdd_logic 0 {vdd}", "vopen open_latches_source 0 {vdd}",
              "ropen open_latches_source open_latches %g" % PIN_RESISTANCE, "vreset reset_source 0 {vdd}",
              "rreset reset_source rst_n %g" % PIN_RESISTANCE]
    pins = (["a%d" % bit for bit in range(4)] + ["d%d" % bit for bit in range(16)] + ["we", "re"]
            + ["ab%d" % bit for bit in range(4)] + ["reb"])
    lines += ["rpin_%s %s 0 %g" % (pin, pin, PIN_RESISTANCE) for pin in pins]
    outputs = (["al%d" % bit for bit in range(4)] + ["dl%d" % bit for bit in range(16)] + ["wel", "rel"]
               + ["abl%d" % bit for bit in range(4)] + ["relb"])
    lines += ["xctrl open_latches rst_n %s %s vdd_logic 0 curkey_ctrl" % (" ".join(pins), " ".join(outputs))]
    lines += ["", ".options method=gear", ".tran 20p %.4gn" % ((LOGIC_WINDOW[1] + 0.5e-9) * 1e9)]
    lines += control("logic.txt", ("i(vlogic)",))
    return "\n".join(lines) + "\n"


# Transistor read access, the netlist and probes of the read_access bench
def read_access_control():
    with open(os.path.join(ROOT, "benches/read_access.sp")) as handle:
        text = handle.read()
    found = re.search(r"^\.control\n(.*?)^\.endc\n", text, re.MULTILINE | re.DOTALL)
    if not found or "wrdata read_access.txt" not in found.group(1):
        raise BenchError("benches/read_access.sp has no control block that writes read_access.txt")
    return [".control", "set num_threads=1"] + found.group(1).splitlines() + [".endc", ".end"]


def transistor_deck(paths):
    with open(os.path.join(ROOT, "benches/read_access_netlist.spice")) as handle:
        netlist = handle.read().replace("$ROOT", ROOT)
    lines = header(paths, "Curkey model bench: transistor read access on the extracted column")
    lines += [".include %s" % paths["netlist"], ".include %s" % os.path.join(ROOT, CTRL_NETLISTS[0])]
    lines += netlist.splitlines()
    lines += read_access_control()
    return "\n".join(lines) + "\n"


# Real-number model in d_cosim, driven by the read_access pins
INPUT_PINS = (["CLK", "RST_N", "RE", "WE"] + ["A%d" % bit for bit in (3, 2, 1, 0)]
              + ["D%d" % bit for bit in range(15, -1, -1)] + ["DLY1", "DLY0", "REB"]
              + ["AB%d" % bit for bit in (3, 2, 1, 0)])
OUTPUT_PINS = ["Q%d" % bit for bit in range(15, -1, -1)] + ["QB%d" % bit for bit in range(15, -1, -1)]
MODEL_VECTORS = (("v(clk)",) + tuple("v(q%d)" % bit for bit in range(16))
                 + tuple("v(qb%d)" % bit for bit in range(16)))


def model_deck(vdd, vvp):
    # Ports go to d_cosim in the module's order, each vector from its highest bit down.
    lines = ["* Curkey model bench: real-number model in d_cosim", ".param vdd=%g" % vdd,
             ".include %s" % os.path.join(ROOT, STIMULUS), ""]
    lines += model.interface_models(vdd, vvp)
    inputs = " ".join(pin.lower() for pin in INPUT_PINS)
    digital_inputs = " ".join("%s_digital" % pin.lower() for pin in INPUT_PINS)
    digital_outputs = " ".join("%s_digital" % pin.lower() for pin in OUTPUT_PINS)
    outputs = " ".join(pin.lower() for pin in OUTPUT_PINS)
    lines += ["", "aadc [%s] [%s] curkey_adc" % (inputs, digital_inputs),
              "amodel [%s] [%s] curkey_cosim" % (digital_inputs, digital_outputs),
              "adac [%s] [%s] curkey_dac" % (digital_outputs, outputs)]
    lines += ["c%s %s 0 20f" % (pin.lower(), pin.lower()) for pin in OUTPUT_PINS]
    step = "%gp" % (model.TIME_STEP * 1e12)
    lines += ["", ".tran %s {tstop} 0 %s" % (step, step)]
    lines += control("model.txt", MODEL_VECTORS)
    return "\n".join(lines) + "\n"


# Runs
# The block decks integrate with Gear, because the trapezoidal rule rings by microamperes in the supply
# currents of their stopped stretches, and they step at most 10 ps, because at 20 ps the column deck
# failed on a vanishing last step at its stop time.
ERROR_LINE = re.compile(r"\b(error|fatal|failed)\b", re.IGNORECASE)


class Run:
    def __init__(self, name, folder, command):
        self.name = name
        self.log = os.path.join(folder, "%s.log" % name)
        self.started = time.time()
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)

    def wait(self):
        code = self.process.wait()
        log("%s finished in %.0f s" % (self.name, time.time() - self.started))
        with open(self.log) as handle:
            text = handle.read()
        if code != 0:
            raise BenchError("%s exited with %d, see %s" % (self.name, code, self.log))
        for line in text.splitlines():
            if ERROR_LINE.search(line):
                raise BenchError("%s: %s (see %s)" % (self.name, line.strip(), self.log))
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def simulations_at_once():
    """As many ngspice runs as the bench has cores, and never more than SIMULATIONS_AT_ONCE.

    signoff gives a command bench one core and says so in OMP_NUM_THREADS, so under signoff the runs
    go one after another. Run by hand, the bench takes the cores that it may run on.
    """
    cores = len(os.sched_getaffinity(0))
    given = os.environ.get("OMP_NUM_THREADS", "").strip()
    if given:
        try:
            cores = min(cores, int(given))
        except ValueError:
            raise BenchError("OMP_NUM_THREADS is %r, not a number of cores" % given) from None
    return max(1, min(cores, SIMULATIONS_AT_ONCE))


def wait_for_slot(running, limit):
    """Block until fewer than limit of the started runs are still going."""
    while sum(run.process.poll() is None for run in running) >= limit:
        time.sleep(0.5)


def ngspice(name, folder, text, running, limit=None):
    limit = simulations_at_once() if limit is None else limit
    wait_for_slot(running, limit)
    deck = os.path.join(folder, "%s.sp" % name)
    with open(deck, "w") as handle:
        handle.write(text)
    run = Run(name, folder, ["ngspice", "-b", deck])
    running.append(run)
    return run


def compile_model(folder, parameters):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BenchError("PDK_ROOT is not set")
    library = os.path.join(kit, KIT_VERILOG)
    vvp = "curkey_model.vvp"
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "curkey_model",
               '-Pcurkey_model.PARAMETER_FILE="%s"' % parameters, "-o", os.path.join(folder, vvp),
               os.path.join(library, "primitives.v"), os.path.join(library, "sky130_fd_sc_hd.v")]
    command += [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    Run("iverilog", folder, command).wait()
    # d_cosim can hang on a file that vvp cannot open, so the file must exist before the run starts.
    if not os.path.isfile(os.path.join(folder, vvp)):
        raise BenchError("iverilog wrote no %s" % vvp)
    return vvp


def environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        paths = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        raise BenchError("%s is not set" % error) from error
    except ValueError as error:
        raise BenchError("SIGNOFF_VDD is not a number") from error
    needed = list(paths.values()) + [os.path.join(ROOT, name) for name in CTRL_NETLISTS + (STIMULUS,)]
    for path in needed:
        if not os.path.isfile(path):
            raise BenchError("%s is missing; run make all first" % path)
    return folder, vdd, paths, corner


def parameters_from_blocks(decoder, column, logic_current, vdd):
    """The model's parameter values from the block figures, delays in ps and currents in uA."""
    periphery = (decoder["periphery_current"] + logic_current
                 + COLUMNS * (column["driver_current"] + column["latch_current"]))
    values = {
        "t_decoder_ps": decoder["t_decoder"] * 1e12,
        "t_lbl_ps": column["t_lbl"] * 1e12,
        "t_gbl_ps": column["t_gbl"] * 1e12,
        "t_latch_ps": column["t_latch"] * 1e12,
        "t_open_q_ps": column["t_open_q"] * 1e12,
        "t_open_close_ps": decoder["t_open_close"] * 1e12,
        "t_open_reopen_ps": decoder["t_open_reopen"] * 1e12,
        "leak_array_ua": COLUMNS * column["column_current"] * 1e6,
        "leak_periphery_ua": periphery * 1e6,
        "leak_bias_ua": decoder["bias_current"] * 1e6,
    }
    for code in ("00", "01", "10", "11"):
        values["window_%s_ps" % code] = decoder["window_%s" % code] * 1e12
    port_b = decoder["port_b"]
    values.update({
        "t_decoder_b_ps": port_b["t_decoder"] * 1e12,
        "t_lbl_b_ps": column["port_b"]["t_lbl"] * 1e12,
        "t_gbl_b_ps": column["port_b"]["t_gbl"] * 1e12,
        "t_latch_b_ps": column["port_b"]["t_latch"] * 1e12,
        "t_open_q_b_ps": column["port_b"]["t_open_q"] * 1e12,
        "leak_bias_b_ua": decoder["bias_current_b"] * 1e6,
    })
    for code in ("00", "01", "10", "11"):
        values["window_b_%s_ps" % code] = port_b["window_%s" % code] * 1e12
    return values


# Stopped states, every read enable low: clock stopped low, stopped high after a read with the latched read
# enables still high, and stopped high after a write that latched every enable high
STOPPED_WINDOWS = (STOP_LOW_WINDOW, STOP_HIGH_WINDOW, WRITE_STOP_WINDOW)
STOPPED_STATES = ("stopped_low", "high_after_read", "high_after_write")


def decoder_results(folder, vdd):
    waves = read_wrdata(os.path.join(folder, "decoder.txt"))
    figures = model.decoder_figures(waves, vdd, DECODER_READS)
    figures["port_b"] = model.decoder_figures(waves, vdd, DECODER_READS_B, "b")
    figures["supply_currents"] = {source: [model.supply_current(waves, source, *window) for window in STOPPED_WINDOWS]
                                  for source in ("vperiphery", "vbias", "vbias_b")}
    figures["periphery_current"] = max(figures["supply_currents"]["vperiphery"])
    figures["bias_current"] = max(figures["supply_currents"]["vbias"])
    figures["bias_current_b"] = max(figures["supply_currents"]["vbias_b"])
    return figures


def column_results(folder, vdd):
    waves = read_wrdata(os.path.join(folder, "column.txt"))
    figures = model.column_figures(waves, vdd, COLUMN_READS)
    figures["port_b"] = model.column_figures(waves, vdd, COLUMN_READS_B, "b")
    for name in ("column", "driver", "latch"):
        figures["%s_current" % name] = max(model.supply_current(waves, "v%s" % name, *window)
                                           for window in COLUMN_WINDOWS)
    return figures


def main():
    folder, vdd, paths, corner = environment()
    compared = corner in COMPARED_AT
    running = []
    try:
        transistors = ngspice("read_access", folder, transistor_deck(paths), running) if compared else None
        decoder_run = ngspice("decoder", folder, decoder_deck(paths), running)
        logic_run = ngspice("logic", folder, logic_deck(paths), running)

        decoder_run.wait()
        decoder = decoder_results(folder, vdd)
        column_run = ngspice("column", folder, column_deck(paths, decoder["edges"], decoder["port_b"]["edges"]),
                             running)
        logic_run.wait()
        logic_current = model.supply_current(read_wrdata(os.path.join(folder, "logic.txt")), "vlogic",
                                             *LOGIC_WINDOW)
        column_run.wait()
        column = column_results(folder, vdd)

        values = parameters_from_blocks(decoder, column, logic_current, vdd)
        parameters = os.path.join(folder, "curkey_model_%s.params" % corner)
        title = ("Curkey model parameters at %s, %g V, %s C: generated by benches/model.py from its block runs"
                 % (corner, vdd, os.environ.get("SIGNOFF_TEMP", "?")))
        with open(parameters, "w") as handle:
            handle.write(model.parameter_text(values, title))

        vvp = compile_model(folder, parameters)
        model_run = ngspice("model", folder, model_deck(vdd, vvp), running)
        printed = model.model_log_values(model_run.wait())
        for name in model.PARAMETERS:
            if name in printed and abs(printed[name] - values[name]) > 1e-3 * max(abs(values[name]), 1e-3):
                raise BenchError("the model read %s = %g, the file gives %g" % (name, printed[name], values[name]))
        cycles = patterns.SEQUENCES["read_access"]()
        model_waves = read_wrdata(os.path.join(folder, "model.txt"))
        result = model.model_figures(model_waves, cycles, vdd)
        result_b = model.model_figures(model_waves, cycles, vdd, "b")

        if compared:
            transistors.wait()
            reference = post.figures_for("read_access", folder, vdd)
    finally:
        for run in running:
            run.stop()

    needed = ("t_decoder_ps", "t_lbl_ps", "t_gbl_ps", "t_latch_ps", "t_open_q_ps", "window_01_ps",
              "t_decoder_b_ps", "t_lbl_b_ps", "t_gbl_b_ps", "t_latch_b_ps", "t_open_q_b_ps", "window_b_01_ps",
              "leak_array_ua", "leak_periphery_ua", "leak_bias_ua", "leak_bias_b_ua", "standby_leakage_ua")
    missing = [name for name in needed if name not in printed]
    if missing:
        raise BenchError("the model did not print %s" % ", ".join(missing))

    figures = []
    for suffix, found, reference_name in (("", result, "t_access_ns"), ("_b", result_b, "t_access_ns_b")):
        model_access = found["access"] * 1e9
        figures.append(("model_access%s_ns" % suffix, model_access))
        if compared:
            transistor_access = reference[reference_name]
            figures += [("transistor_access%s_ns" % suffix, transistor_access),
                        ("access_error%s_pct" % suffix,
                         100 * abs(model_access - transistor_access) / transistor_access)]
    figures += [
        ("model_read_errors", result["read_errors"]),
        ("model_bits_checked", result["bits_checked"]),
        ("model_read_errors_b", result_b["read_errors"]),
        ("model_bits_checked_b", result_b["bits_checked"]),
    ]
    for suffix in ("", "_b"):
        figures += [
            ("model_t_decoder%s_ns" % suffix, printed["t_decoder%s_ps" % suffix] * 1e-3),
            ("model_t_lbl%s_ns" % suffix, printed["t_lbl%s_ps" % suffix] * 1e-3),
            ("model_t_gbl%s_ns" % suffix, printed["t_gbl%s_ps" % suffix] * 1e-3),
            ("model_t_latch%s_ns" % suffix, printed["t_latch%s_ps" % suffix] * 1e-3),
            ("model_t_open_q%s_ns" % suffix, printed["t_open_q%s_ps" % suffix] * 1e-3),
            ("model_window%s_ns" % suffix, printed["window%s_01_ps" % suffix] * 1e-3),
        ]
    figures += [
        ("model_leak_array_ua", printed["leak_array_ua"]),
        ("model_leak_periphery_ua", printed["leak_periphery_ua"]),
        ("model_leak_bias_ua", printed["leak_bias_ua"]),
        ("model_leak_bias_b_ua", printed["leak_bias_b_ua"]),
        ("model_leak_ua", printed["standby_leakage_ua"]),
    ]
    for source, part in (("vperiphery", "periphery"), ("vbias", "bias"), ("vbias_b", "bias_b")):
        for state, current in zip(STOPPED_STATES, decoder["supply_currents"][source]):
            figures.append(("block_%s_%s_ua" % (part, state), current * 1e6))
    for name, value in figures:
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        log(str(error))
        sys.exit(1)
