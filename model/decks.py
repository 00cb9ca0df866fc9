"""SPICE decks of the model's block benches, written for one corner and run folder."""
import os
from pathlib import Path

TICK = 5e-6
VRET = 2.7
SAMPLE_START = 5e-6
EDGE = 2e-9

# hold and measurement windows, in ticks from the start of sampling
HOLD_END = 25.0
# ELEC falls through the sink levels and rises through the source levels, as in the two
# phases. A step of 1.8 V at X in 2 ns moved the held gate by 40 uV, so ELEC moves in
# 0.3 V ramps of 0.5 us.
SINK_LEVELS = [2.7, 2.4, 2.1, 1.8, 1.5, 1.2, 0.9, 0.75, 0.6]
SOURCE_LEVELS = [2.7, 2.9, 3.1, 3.3, 3.5, 3.7]
TRIM_STATES = ["off", "n16", "n31", "n0", "half"]
LEVEL_TIME = 1.5e-6
LEVEL_RAMP = 0.5e-6
TRIM_TIME = 2.5e-6
RETURN_TIME = 4e-6
READ_TIME = 0.5e-6

CELL_FILES = ["sink.sp"]


def tick(ticks):
    return SAMPLE_START + ticks * TICK


def schedule():
    """Times of the staircases and trim windows after the hold, as (name, start, end)."""
    windows = []
    start = tick(HOLD_END)
    for index, level in enumerate(SINK_LEVELS):
        windows.append((f"sink{index}", start, start + LEVEL_TIME, level, LEVEL_RAMP))
        start += LEVEL_TIME
    for index, state in enumerate(TRIM_STATES):
        length = RETURN_TIME if index == 0 else TRIM_TIME
        windows.append((f"trim_{state}", start, start + length, VRET, RETURN_TIME / 2))
        start += length
    for index, level in enumerate(SOURCE_LEVELS):
        windows.append((f"source{index}", start, start + LEVEL_TIME, level, LEVEL_RAMP))
        start += LEVEL_TIME
    return windows


def pwl(points):
    """PWL text from steps (time, level[, edge]); a level of 'vdd' reads as the supply parameter."""
    text = []
    level_now = None
    for point in points:
        time, level = point[:2]
        edge = point[2] if len(point) > 2 else EDGE
        value = "{vdd}" if level == "vdd" else f"{level:g}"
        if level_now is None:
            text.append(f"0 {value}")
        elif value != level_now:
            text.append(f"{time:.6g} {level_now} {time + edge:.6g} {value}")
        level_now = value
    return "PWL(" + " ".join(text) + ")"


def logic(events):
    """A logic level from events [(time, high)], starting low unless the first event is at 0."""
    points = [(0.0, 0.0)]
    for time, high in events:
        level = "vdd" if high else 0.0
        if time == 0:
            points[0] = (0.0, level)
        else:
            points.append((time, level))
    return pwl(points)


def memory_controls():
    windows = schedule()
    by_name = {window[0]: window[1:3] for window in windows}
    end = windows[-1][2]
    trim_on = by_name["trim_n16"][0]
    source_on = by_name["source0"][0]
    n31, n0, half = by_name["trim_n31"][0], by_name["trim_n0"][0], by_name["trim_half"][0]
    trim_end = by_name["trim_half"][1]
    controls = {
        "on": [(tick(0), True)],
        "coarse": [(tick(0), True), (tick(3), False)],
        "lead": [(tick(0), True), (tick(2.5), False)],
        "frst": [(tick(0), True), (tick(3), False)],
        "fine": [(tick(0), True), (tick(4.5), False)],
        "sx": [(tick(0), True), (tick(5) + 5e-9, False)],
        "sk": [(tick(5), True), (source_on, False)],
        "sd": [(0, True), (tick(0), False), (tick(5), True), (source_on, False)],
        "sr": [(0, True), (tick(0), False), (source_on, True)],
        "sa": [(source_on, True)],
        "trim_on": [(trim_on, True), (trim_end, False)],
        "t0": [(n31, True), (n0, False)],
        "t1": [(n31, True), (n0, False)],
        "t2": [(n31, True), (n0, False)],
        "t3": [(n31, True), (n0, False)],
        "t4": [(n0, True), (half, False)],
        "half": [(half, True), (trim_end, False)],
    }
    elec = [(0.0, VRET)] + [(start, level, edge) for _, start, _, level, edge in windows]
    return controls, pwl(elec), end


def memory_deck(codes, root):
    controls, elec, end = memory_controls()
    lines = [
        "* model: held sink current, droop, output staircases and trim transfer at each code",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/cells/sink.sp",
        ".option method=gear",
        "",
        "* supplies and references",
        "VDD VDD 0 {vdd}",
        "VSTIM VSTIM 0 {vstim}",
        "VSS VSS 0 0",
        "VREFS VREFS 0 1.0",
        "RREF VREFS VREF 1k",
        f"VRT VRET 0 {VRET}",
        f"VEL ELEC 0 {elec}",
        "",
        "* controls through kit buffers",
        f".param code={codes[0]}",
        "Vc_c0 c0_l VSS {vdd * (code - 2 * floor(code / 2))}",
        "Vc_c1 c1_l VSS {vdd * (floor(code / 2) - 2 * floor(code / 4))}",
        "Vc_c2 c2_l VSS {vdd * (floor(code / 4) - 2 * floor(code / 8))}",
        "Vc_c3 c3_l VSS {vdd * floor(code / 8)}",
        "Xb_c0 c0_l VSS VSS VDD VDD c0 sky130_fd_sc_hd__buf_2",
        "Xb_c1 c1_l VSS VSS VDD VDD c1 sky130_fd_sc_hd__buf_2",
        "Xb_c2 c2_l VSS VSS VDD VDD c2 sky130_fd_sc_hd__buf_2",
        "Xb_c3 c3_l VSS VSS VDD VDD c3 sky130_fd_sc_hd__buf_2",
        "Vc_off off_l VSS 0",
        "Xb_off off_l VSS VSS VDD VDD off sky130_fd_sc_hd__buf_2",
    ]
    for name, events in controls.items():
        lines.append(f"Vc_{name} {name}_l VSS {logic(events)}")
        lines.append(f"Xb_{name} {name}_l VSS VSS VDD VDD {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* level shifters and the 2.5 V rail",
        "Xrail V25 VSTIM VSS rail25",
        "Xls_onh on ONH ONHB VDD VSTIM VSS lshift",
        "Xls_gsx sx GSX GSXB VDD VSTIM VSS lshift",
        "Xls_gsd sd GSD GSDB VDD VSTIM VSS lshift",
        "Xls_gsk sk GSK GSKB VDD VSTIM VSS lshift",
        "Xls_gsa sa GSA GSAB VDD VSTIM VSS lshift",
        "Xls_gsr sr GSR GSRB VDD VSTIM VSS lshift",
        "Xls_gss off GSS GSSB VDD VSTIM VSS lshift",
        "Xls_coarsei coarse COARSEI COARSEIB VDD V25 VSS lshift",
        "Xls_finei fine FINEI FINEIB VDD V25 VSS lshift",
        "",
        "* channel blocks; VYS and VXK read the source and sink currents at Y and X",
        "Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias",
        "Xdac IDAC ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac",
        "Xsource YS IDAC ONH ONHB VSTIM VSS source",
        "VYS YS Y 0",
        "Xmem XK D IBMEM on coarse lead COARSEI FINEI frst VDD VSS sink",
        "VXK X XK 0",
        "Xtrim D ITREF trim_on half t0 t1 t2 t3 t4 VDD VSS trim",
        "Xsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM VSS outsw",
        "Xcmp X VRET CMP off IBCMP on ONH ONHB VDD VSTIM VSS comparator",
        "",
        "* wire, as in the channel",
        "Cw_x X VSS 150f",
        "Cw_y Y VSS 120f",
        "Cw_elec ELEC VSS 100f",
        "Cw_idac IDAC VSS 60f",
        "Cw_itref ITREF VSS 60f",
        "Cw_d D VSS 40f",
        "Cw_ibdac IBDAC VSS 30f",
        "Cw_ibmem IBMEM VSS 30f",
        "Cw_ibcmp IBCMP VSS 30f",
        "Cw_v25 V25 VSS 60f",
        "Cw_onh ONH VSS 60f",
        "Cw_onhb ONHB VSS 60f",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "* the held charge is a fraction of a fC, so the default tolerance moves the held current",
        "option reltol=1e-4",
        "save i(VXK) i(VYS) v(X) v(D) v(IBMEM) v(xmem.GC) v(xmem.GF1) v(xmem.GF2)",
        f"foreach code {' '.join(str(code) for code in codes)}",
        "  alterparam code = $code",
        "  reset",
        f"  tran 200n {end + 0.2e-6:.6g}",
        "  wrdata memory_{$code}.txt i(VXK) i(VYS) v(X) v(D) v(IBMEM) v(xmem.GC) v(xmem.GF1) v(xmem.GF2)",
        "  echo \"memory_done = $code\"",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def header(root):
    return [
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/cells/sink.sp",
    ]


def comparator_deck(root):
    """Net current at X at which the first trial of the search flips, by bisection."""
    lines = ["* model: comparator threshold in a search trial, as net current into X"] + header(root) + [
        ".option method=gear",
        "",
        "* supplies and references",
        "VDD VDD 0 {vdd}",
        "VSTIM VSTIM 0 {vstim}",
        "VREFS VREFS 0 1.0",
        "RREF VREFS VREF 1k",
        f"VRET VRET 0 {VRET}",
        f"VELEC ELEC 0 {VRET}",
        "",
        "* X load of a trial at code 1, as in the comparator trial bench",
        "CX X 0 6.1p",
        "RX X VRET 1.7meg",
        "",
        "* switches: SR resets X to VRET, SD parks Y, the rest open",
        "VGSX GSX 0 0",
        "VGSD GSD 0 {vstim}",
        "VGSK GSK 0 0",
        "VGSAB GSAB 0 {vstim}",
        "VGSS GSS 0 0",
        "Xsw X Y ELEC VRET GSX GSD GSK GSAB GSR GSS VSTIM 0 outsw",
        "Xls_sr sr GSR GSRB VDD VSTIM 0 lshift",
        "",
        "* X reset from 1 us to 10 us, the strobe at 15 us; ITH is the net current into X",
        "VON on_l 0 PWL(0 0 0.5u 0 0.502u {vdd})",
        "VCK ck_l 0 PWL(0 0 15u 0 15.002u {vdd})",
        "VSR sr_l 0 PWL(0 0 1u 0 1.002u {vdd} 10u {vdd} 10.002u 0)",
        "Xb_on on_l 0 0 VDD VDD on sky130_fd_sc_hd__buf_2",
        "Xb_ck ck_l 0 0 VDD VDD ck sky130_fd_sc_hd__buf_2",
        "Xb_sr sr_l 0 0 VDD VDD sr sky130_fd_sc_hd__buf_2",
        "ITH 0 X DC 0",
        "",
        "* comparator with its bias, as in the channel",
        "Xbias VREF on IBDAC IBMEM IBCMP VDD 0 bias",
        "Xls_on on ONH ONHB VDD VSTIM 0 lshift",
        "Xcmp X VRET OUT ck IBCMP on ONH ONHB VDD VSTIM 0 comparator",
        "Xb_out OUT 0 0 VDD VDD outb sky130_fd_sc_hd__buf_2",
        "Cw_out OUT 0 20f",
        "Cw_ibcmp IBCMP 0 30f",
        "Cw_onh ONH 0 60f",
        "Cw_onhb ONHB 0 60f",
        "",
        ".control",
        "set num_threads=1",
        "save v(out) v(vdd)",
        "* The bounds live in shell variables because every run opens a new plot.",
        "set lo = -64",
        "set hi = 64",
        "repeat 9",
        "  let mid = ($lo + $hi) / 2",
        '  set mid = "$&mid"',
        "  let ith = mid * 1e-9",
        "  alter ith dc = $&ith",
        "  tran 2n 16u 0 20n",
        "  let out_end = v(out)[length(v(out)) - 1]",
        "  let vdd_end = v(vdd)[length(v(vdd)) - 1]",
        "  if out_end > vdd_end / 2",
        "    set hi = $mid",
        "  else",
        "    set lo = $mid",
        "  end",
        "end",
        "let threshold = ($lo + $hi) / 2",
        'echo "cmp_threshold_na = $&threshold"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


CORE_STEP = 1e-3


def core_deck(states):
    """Transconductances of the extracted core into the current drawn from D, at held voltages.

    states maps a label to the held voltages (d, gc, gf1, gf2, vbn). Each label prints
    gm_gc_LABEL, gm_gf1_LABEL and gm_gf2_LABEL in siemens, each from a two-point DC sweep
    of CORE_STEP about the held level.
    """
    lines = [
        "* model: memory core transconductances at the held voltages",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VD D 0 0.2",
        "VGC GC 0 0.7",
        "VGF1 GF1 0 1",
        "VGF2 GF2 0 1",
        "VBN VBN 0 0.7",
        "Xcore D GC GF1 GF2 VBN VDD VSS memcell",
        "",
        ".control",
        "set num_threads=1",
        "option reltol=1e-6 abstol=1e-15",
    ]
    for label, (d, gc, gf1, gf2, vbn) in states.items():
        held = {"gc": gc, "gf1": gf1, "gf2": gf2}
        lines += [f"alter VD dc = {d:.9g}", f"alter VBN dc = {vbn:.9g}"]
        lines += [f"alter V{name.upper()} dc = {value:.9g}" for name, value in held.items()]
        # The stop sits half a step past the second point: on the second point itself,
        # rounding sometimes left the sweep with one point.
        for name, value in held.items():
            start = value - CORE_STEP / 2
            lines += [
                f"dc V{name.upper()} {start:.9g} {start + 1.5 * CORE_STEP:.9g} {CORE_STEP:.9g}",
                f"let gain = (i(VD)[0] - i(VD)[1]) / {CORE_STEP:.9g}",
                f'echo "gm_{name}_{label} = $&gain"',
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_gains(figures, label):
    """Transconductance from GC, and from GF1 against GF2, into the current drawn from D."""
    return figures[f"gm_gc_{label}"], (figures[f"gm_gf1_{label}"] - figures[f"gm_gf2_{label}"]) / 2


NOISE_LOW = 10
NOISE_HIGH = 10e9


def noise_deck(root, code, gc):
    """The memory sampling through its fine loop (coarse held), for .noise and a 1 Hz .ac.

    The fine storage switches and the isolation device to the OTA are fully-on
    nfet_g5v0d10v5, which the kit gives negative thermal noise, so they are replaced here
    by res_high_po of about their on-resistance; kT/C does not depend on that value. SX is
    a short for the same reason. GC is held at its sampled level through a noiseless 1 GOhm: its kT/C is taken apart.
    """
    bits = [(code >> k) & 1 for k in range(4)]
    lines = [
        "* model: held-current noise of the memory in its sampling state",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        "",
        ".subckt fine_quiet X XS OA OB M1 M2 GF1 GF2 VSS",
        "XRS4 X XS VSS sky130_fd_pr__res_high_po w=0.35 l=3.6",
        "XCS XS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16",
        "XRS5 OA M1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.3",
        "XRS6 M1 GF1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.3",
        "XRS7 OB M2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.3",
        "XRS8 M2 GF2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.3",
        ".ends fine_quiet",
        "",
        "* supplies, references and the sampling state",
        "VDD VDD 0 {vdd}",
        "VSTIM VSTIM 0 {vstim}",
        "VSS VSS 0 0",
        "VREFS VREFS 0 1.0",
        "RREF VREFS VREF 1k",
        "Von on 0 {vdd}",
        "Vfrst frst 0 0",
    ]
    for k, bit in enumerate(bits):
        lines.append(f"Vc{k} c{k} 0 {{vdd * {bit}}}")
    lines += [
        f"VGC GCS 0 dc {gc:.9g} ac 1",
        "RGC GCS GC 1g noisy=0",
        "",
        "Xls_onh on ONH ONHB VDD VSTIM VSS lshift",
        "Xbias VREF on IBDAC IBMEM IBCMP VDD VSS bias",
        "Xdac IDAC ITREF IBDAC on c0 c1 c2 c3 VDD VSS dac",
        "Xsource X IDAC ONH ONHB VSTIM VSS source",
        "XLT ITREF ITREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58",
        "XLC IBCMP IBCMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "* the sink's leaves with the coarse switch open",
        "Xmbias IBMEM on ONB VBP VDD VSS memcell_bias",
        "Xreg D CG VBP ONB VDD VSS memcell_regamp",
        "Xcasc X CG D memcell_cascode",
        "Xcore D GC GF1 GF2 IBMEM VDD VSS memcell",
        "Xfine X XS OA OB M1 M2 GF1 GF2 VSS fine_quiet",
        "Xota XS OA OB frst IBMEM VBP VDD VSS memcell_ota",
        "Xbuf1 GF1 M1 M1 IBMEM VBP VDD VSS memcell_buffer",
        "Xbuf2 GF2 M2 M2 IBMEM VBP VDD VSS memcell_buffer",
        "",
        "* wire",
        "Cw_x X VSS 290f",
        "Cw_d D VSS 80f",
        "Cw_gc GC VSS 10f",
        "Cw_cg CG VSS 10f",
        "Cw_gf1 GF1 VSS 10f",
        "Cw_gf2 GF2 VSS 10f",
        "Cw_idac IDAC VSS 60f",
        "Cw_ibmem IBMEM VSS 50f",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let v_gc = v(GC)",
        "let v_x = v(X)",
        'echo "noise_v_x = $&v_x"',
        'echo "noise_v_gc = $&v_gc"',
        f"noise v(GF1, GF2) VGC dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}",
        "setplot noise1",
        f"wrdata noise_spectrum_{code}.txt onoise_spectrum",
        "setplot noise2",
        'echo "noise_fine_v = $&onoise_total"',
        "ac lin 1 1 1",
        "let reaction = real((v(GF1) - v(GF2)) / v(GC))",
        'echo "fine_reaction = $&reaction"',
        "ac lin 1 100 100",
        "let gc_capacitance = imag(1 / v(GC)) / (2 * pi * 100 * 1e9)",
        'echo "gc_capacitance = $&gc_capacitance"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
