#!/usr/bin/env python3
"""Channel bench: power-up, the on-chip trim search, one interval."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, netlist  # noqa: E402
from model import channel as channel_model  # noqa: E402

TICK = 5e-6
VRET = 2.7
VSTIM_RAMP = 5e-6
VDD_RAMP = 10e-6
# Clock rises at 2.5 us + n ticks. From the reset release vstim_ok needs three edges to
# reach the sequencer, one more to start it, and six ticks of settling, so with the
# release at 15 us calibration tick 0 falls on 57.5 us.
CAL_START = 57.5e-6
# vstim_ok settles as VDD comes up, and the sequencer counts its wait from the later of
# the reset release and vstim_ok, so calibration may start a tick either side of plan.
CAL_LATE = 1
STROBE_TICKS = [7, 9, 11, 13, 15]
CAL_TICKS = 16
END_TICK = 61
STANDBY_TICKS = (52, 60)
# a dip of VSTIM below the vstim_ok trip: its edges, and the ticks from its end until a
# new calibration can start (synchroniser, the shorting of the cut pulse for a whole
# interval, and one spare)
DIP_EDGE = 0.2e-6
DIP_RECOVERY = 205
SHORTING_TICKS = 200
# a brown-out: VSTIM falls in 5 us, stays away for 50 us and comes back in 5 us
LOSS_EDGE = 5e-6
LOSS_TIME = 50e-6
VRET_LEAD = 0.3
# one trim step at code 15 with the nominal 750 uA, for a test offset of the sink
STEP_CODE15 = 750e-6 / 400
# instances of the kit buffers between the logic and the analog blocks in cells/channel.sp
KIT_BUFFERS = r"x(in|o)_\w+"
# kit drive: the supplies ramp together through their source resistance and every logic
# input comes from a kit buffer with 1 ns edges; the release at 21.3 us puts calibration
# tick 0 eight ticks after the next clock rise, as CAL_START does for 15 us
KIT_RAMP = 10e-6
KIT_CLOCK = 12.5e-6
KIT_RESET = 21.3e-6
KIT_CAL_START = 62.5e-6
KIT_INPUTS = ["clk", "rst", "en", "code0", "code1", "code2", "code3"]


def supply_times(vstim_ramp, vstim_delay):
    """Reset release, and start and end of the VSTIM ramp.

    Normally VSTIM comes first and VDD follows; with a VSTIM delay, VDD comes first and
    VSTIM follows that long after the reset release.
    """
    if vstim_delay is None:
        return vstim_ramp + VDD_RAMP, 0.0, vstim_ramp
    reset = VDD_RAMP
    return reset, reset + vstim_delay, reset + vstim_delay + vstim_ramp


def loss_times(loss_tick):
    """Start of the VSTIM fall and end of its return, for a loss at an interval tick."""
    start = CAL_START + (CAL_TICKS + loss_tick) * TICK
    return start, start + 2 * LOSS_EDGE + LOSS_TIME


def loss_sources(vstim, loss_tick, lead):
    """VSTIM and VRET through a brown-out, VRET following VSTIM with a lead over it.

    VRET stays at 2.7 V until VSTIM has fallen to 2.7 V less the lead, follows that far
    above VSTIM, and comes back the same way. The supply rule allows a lead of 0.3 V at
    most.
    """
    start, end = loss_times(loss_tick)
    down = start + LOSS_EDGE
    up = down + LOSS_TIME
    knee = LOSS_EDGE * (vstim - (VRET - lead)) / vstim
    vstim_wave = f"pwl(0 0 {VSTIM_RAMP:.6g} {vstim} {start:.6g} {vstim} {down:.6g} 0 {up:.6g} 0 {end:.6g} {vstim})"
    vret_wave = (f"pwl(0 0 {VSTIM_RAMP:.6g} {VRET} {start + knee:.6g} {VRET} {down:.6g} {lead:.6g} "
                 f"{up:.6g} {lead:.6g} {end - knee:.6g} {VRET})")
    return vstim_wave, vret_wave


def dip_times(dip):
    """Start and end of a VSTIM dip given as (interval tick, depth in V, width in s)."""
    tick, _, width = dip
    start = CAL_START + (CAL_TICKS + tick) * TICK
    return start, start + 2 * DIP_EDGE + width


def deck_text(root, code, vdd, nodes, pairs, vstim_ramp=VSTIM_RAMP, vstim_delay=None, power_up_only=False,
              loss_tick=None, vstim=None, lead=VRET_LEAD, offset_steps=0.0, dip=None, kit_drive=False):
    bits = [(code >> k) & 1 for k in range(4)]
    reset, vstim_start, vstim_end = supply_times(vstim_ramp, vstim_delay)
    cal_start = CAL_START if vstim_delay is None else vstim_end + CAL_START - reset
    if kit_drive:
        reset, cal_start = KIT_RESET, KIT_CAL_START
    stop = reset if power_up_only else cal_start + (CAL_LATE + CAL_TICKS + END_TICK) * TICK
    vstim_wave = f"pwl(0 0 {vstim_start:.6g} 0 {vstim_end:.6g} {{vstim}})"
    vret_wave = f"pwl(0 0 {vstim_start:.6g} 0 {vstim_end:.6g} {VRET})"
    if loss_tick is not None:
        vstim_wave, vret_wave = loss_sources(vstim, loss_tick, lead)
        stop = loss_times(loss_tick)[1] + 10 * TICK
    if dip is not None:
        # VSTIM dips below the vstim_ok trip with VRET held, then the channel must park,
        # wait, calibrate again and run a whole interval
        start, end = dip_times(dip)
        vstim_wave = (f"pwl(0 0 {VSTIM_RAMP:.6g} {vstim} {start:.6g} {vstim} {start + DIP_EDGE:.6g} {dip[1]} "
                      f"{end - DIP_EDGE:.6g} {dip[1]} {end:.6g} {vstim})")
        stop = end + (DIP_RECOVERY + CAL_TICKS + END_TICK) * TICK
    if vstim_delay is None:
        vdd_source = f"Vvdd vdd 0 pwl(0 0 {vstim_end:.6g} 0 {reset:.6g} {{vdd}})"
    else:
        vdd_source = f"Vvdd vdd 0 pwl(0 0 {reset:.6g} {{vdd}})"
    lines = [
        f"* channel bench, code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/cells/sink.sp",
        f".include {root}/cells/channel_core.sp",
        f".include {root}/cells/channel.sp",
        # ngspice lowercases the path in sim_args, so the logic is linked into the run folder.
        # The logic's outputs change 50 ns after the clock edge that sets them, which keeps
        # the switching that they start clear of the edge.
        '.model stim_ctrl_cosim d_cosim simulation="ivlng" sim_args=["stim_ctrl.vvp"] delay=50n',
        "",
    ]
    if kit_drive:
        lines += [
            "* supplies ramping together, each through its source resistance",
            f"Vvdd vdd_s 0 pwl(0 0 {KIT_RAMP:.6g} {{vdd}})",
            "Rvdd vdd_s vdd 0.5",
            f"Vstim vstim_s 0 pwl(0 0 {KIT_RAMP:.6g} {{vstim}})",
            "Rstim vstim_s vstim 1",
            "Cstim vstim 0 100n",
            f"Vret vret_s 0 pwl(0 0 {KIT_RAMP:.6g} {VRET})",
            "Rret vret_s vret 1",
            "Cret vret 0 100n",
        ]
    else:
        lines += [
            "* supplies, with the return bias following VSTIM",
            f"Vstim vstim 0 {vstim_wave}",
            f"Vret vret 0 {vret_wave}",
            vdd_source,
        ]
    lines += [
        "Vref_src vref_src 0 1.0",
        "Rref vref_src vref 1k",
        "",
        "* electrode: 1 kOhm and 100 nF to the return, with an ammeter",
        "Velec elec elec_m 0",
        "Relec elec_m elec_c 1k",
        "Celec elec_c vret 100n",
        ".ic v(elec)=0 v(elec_m)=0 v(elec_c)=0",
        "",
    ]
    if kit_drive:
        lines += [
            "* logic inputs from kit buffers on a supply of their own, fed with 1 ns edges",
            "Vdrv drv_s 0 {vdd}",
            "Rdrv drv_s drv 0.5",
            f"Vclk clk_in 0 pulse(0 {{vdd}} {KIT_CLOCK:.6g} 1n 1n {TICK / 2 - 1e-9:.6g} {TICK})",
            f"Vrst rst_in 0 pwl(0 0 {reset:.6g} 0 {reset + 1e-9:.6g} {{vdd}})",
            "Ven en_in 0 {vdd}",
        ]
        lines += [f"Vcode{k} code{k}_in 0 {vdd * bit}" for k, bit in enumerate(bits)]
        lines += [f"Xdrv_{net} {net}_in 0 0 drv drv {net} sky130_fd_sc_hd__buf_2" for net in KIT_INPUTS]
    else:
        lines += [
            "* logic inputs through 100 Ohm with 2 ns edges",
            f"Vclk clk_s 0 pulse(0 {{vdd}} 2.5u 2n 2n {TICK / 2 - 2e-9} {TICK})",
            "Rclk clk_s clk 100",
            f"Vrst rst_s 0 pwl(0 0 {reset:.6g} 0 {reset + 2e-9:.6g} {{vdd}})",
            "Rrst rst_s rst 100",
            "Ven en_s 0 {vdd}",
            "Ren en_s en 100",
        ]
        for k, bit in enumerate(bits):
            lines += [f"Vcode{k} code{k}_s 0 {vdd * bit}", f"Rcode{k} code{k}_s code{k} 100"]
    waves = ["i(velec)", "i(vvdd)", "v(vdd)", "v(elec)", "v(xchan.xcore.x)", "v(xchan.strobe)",
             "v(cal_done)", "v(cal_fault)", "v(xchan.coarse)", "v(vstim)", "v(xchan.sk)", "v(xchan.sa)"]
    waves += [f"v(xchan.t{k})" for k in range(5)]
    lines += [
        "",
        "Xchan vdd 0 vstim vref vret elec clk rst en code0 code1 code2 code3 cal_done cal_fault channel",
    ]
    if kit_drive:
        lines += ["Xload_done cal_done 0 0 drv drv done_load sky130_fd_sc_hd__buf_2",
                  "Xload_fault cal_fault 0 0 drv drv fault_load sky130_fd_sc_hd__buf_2"]
    else:
        lines += ["Ccal_done cal_done 0 100f", "Ccal_fault cal_fault 0 100f"]
    if offset_steps:
        # a test error of the sink: current drawn from the memory drain while the trim is on,
        # so the memory never samples it and the search must trim it out
        lines += [
            f"Boffset xchan.xcore.d 0 I = {offset_steps * STEP_CODE15:.6g} * max(0, min(1, v(xchan.trim_on) / {vdd}))",
        ]
    lines += [
        "",
        ".save time " + " ".join(waves),
    ]
    for start in range(0, len(nodes), 20):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 20]))
    lines += [
        f".tran 20n {stop:.6g}" if kit_drive else f".tran 20n {stop:.6g} 0 200n",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata wave.txt " + " ".join(waves),
    ]
    for index, (a, b, _) in enumerate(pairs):
        va = "0" if a == "0" else f"v({a})"
        vb = "0" if b == "0" else f"v({b})"
        lines.append(f"let stress = vecmax(abs({va} - {vb}))")
        lines.append(f'echo "stress{index} = $&stress"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def thin_pairs(root):
    files = [Path(os.environ["SIGNOFF_NETLIST"])] + [root / f"cells/{name}.sp" for name in ("sink", "channel_core", "channel")]
    subckts = netlist.read_subckts(files)
    top_nets = ["vdd", "0", "vstim", "vref", "vret", "elec", "clk", "rst", "en", "code0", "code1",
                "code2", "code3", "cal_done", "cal_fault"]
    devices = netlist.thin_devices(subckts, "channel", top_nets, "xchan")
    if not devices:
        raise netlist.NetlistError("no thin-oxide device found")
    pairs = netlist.terminal_pairs(devices)
    nodes = sorted({node for a, b, _ in pairs for node in (a, b) if node != "0"})
    # node pairs across our own devices on nets that no kit buffer drives: the buffers
    # overshoot their rail on every logic edge, which thin_stress_750 shows on its own
    own = netlist.outside(devices, KIT_BUFFERS)
    own_paths = {device[0] for device in own}
    kit_nets = {net for path, _, nets in devices if path not in own_paths for net in nets} - {"vdd", "0"}
    own_pairs = {(a, b) for a, b, _ in netlist.terminal_pairs(own) if a not in kit_nets and b not in kit_nets}
    return nodes, pairs, own_pairs


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise measure.MeasureError(f"{path}: expected {2 * count} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def loss_figures(t, i_elec, v_vstim, loss_tick, interval):
    """Electrode charge through a brown-out.

    The charge that moves while VSTIM is away counts as added imbalance when it has the
    sign of the charge that the interval had delivered before the loss, and as negative
    added imbalance when it discharges the electrode.
    """
    start, end = loss_times(loss_tick)
    gone = start + LOSS_EDGE
    back = gone + LOSS_TIME
    if t[-1] < end:
        sys.exit(f"the transient ended at {t[-1] * 1e6:.1f} us, before VSTIM returned")
    if np.max(np.abs(v_vstim[(t > gone) & (t < back)])) > 1e-3:
        sys.exit("VSTIM was not away through the loss")
    delivered = measure.integral(t, i_elec, interval, start)
    away = measure.integral(t, i_elec, gone, back)
    if abs(delivered) < 1e-9:
        sys.exit(f"only {delivered * 1e9:.3f} nC delivered before the loss: the interval did not run")
    print(f"elec_delivered_nc = {delivered * 1e9:.4f}")
    print(f"elec_loss_charge_nc = {measure.integral(t, i_elec, start, end) * 1e9:.5f}")
    print(f"elec_away_charge_nc = {away * 1e9:.5f}")
    print(f"elec_away_added_nc = {away * np.sign(delivered) * 1e9:.5f}")
    print(f"elec_loss_peak_ua = {np.max(np.abs(i_elec[(t >= gone) & (t <= end)])) * 1e6:.4f}")


def pulse_balance(t, i_elec, v_sk, v_sa, vdd, start):
    """Charge balance of the first pulse after start, each phase counted in the window of
    its own switch."""
    switches = {"cathodic": measure.switch_window(t, v_sk, vdd, start),
                "anodic": measure.switch_window(t, v_sa, vdd, start)}
    after = t >= start
    return measure.charge_balance(t[after], i_elec[after], switches)


def dip_figures(t, i_elec, v_coarse, v_done, v_sk, v_sa, vdd, dip):
    """A dip of VSTIM in an interval: the channel parks, shorts the electrode, calibrates
    again and runs a pulse.

    COARSE rises at the first calibration, the interval that the dip cuts short, the new
    calibration and the interval after it.
    """
    _, end = dip_times(dip)
    coarse = measure.crossings(t, v_coarse, vdd / 2, +1)
    done = measure.crossings(t, v_done, vdd / 2, +1)
    if len(coarse) < 4 or len(done) != 2:
        sys.exit(f"after the dip: {len(coarse)} COARSE edges and {len(done)} CAL_DONE rises, expected 4 and 2")
    if coarse[2] < end + SHORTING_TICKS * TICK:
        sys.exit(f"calibration restarted {(coarse[2] - end) * 1e6:.1f} us after the dip, before a whole interval of shorting")
    after = coarse[3]
    if t[-1] < after + (END_TICK - 0.01) * TICK:
        sys.exit(f"the transient ended at {t[-1] * 1e6:.1f} us")
    balance = pulse_balance(t, i_elec, v_sk, v_sa, vdd, after)
    print(f"recal_after_dip_us = {(coarse[2] - end) * 1e6:.3f}")
    print(f"elec_left_nc = {measure.integral(t, i_elec, t[0], after) * 1e9:.5f}")
    print(f"mismatch_pct = {balance['mismatch_pct']:.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vstim-ramp", type=float, default=VSTIM_RAMP, help="VSTIM rise time in s")
    parser.add_argument("--vstim-delay", type=float, help="VDD first, VSTIM this long after the reset release, in s")
    parser.add_argument("--power-up-only", action="store_true", help="stop at the reset release")
    parser.add_argument("--vstim-loss-tick", type=int, help="lose VSTIM for 50 us from this tick of the interval")
    parser.add_argument("--vret-lead", type=float, default=VRET_LEAD, help="VRET above VSTIM through a loss, in V")
    parser.add_argument("--offset-steps", type=float, default=0.0,
                        help="test error of the sink in trim steps of 750 uA / 400, drawn from D while the trim is on")
    parser.add_argument("--vstim-dip", type=float, nargs=3, metavar=("TICK", "DEPTH", "WIDTH"),
                        help="VSTIM dips to DEPTH V for WIDTH s from this tick of the interval")
    parser.add_argument("--kit-drive", action="store_true",
                        help="supplies through their source resistance, logic inputs from kit buffers with 1 ns "
                             "edges, no largest time step")
    parser.add_argument("--model", action="store_true", help="run the model at the same corner and print agreement_pp")
    args = parser.parse_args()
    if args.kit_drive and (args.vstim_delay is not None or args.vstim_loss_tick is not None or args.vstim_dip
                           or args.vstim_ramp != VSTIM_RAMP):
        parser.error("--kit-drive has supply ramps of its own")
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    nodes, pairs, own_pairs = thin_pairs(root)
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    logic = root / "build/rtl/stim_ctrl"
    if not logic.exists():
        sys.exit(f"{logic} is missing: run make rtl")
    link = work / "stim_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    deck = work / "channel.sp"
    deck.write_text(deck_text(root, args.code, vdd, nodes, pairs, args.vstim_ramp, args.vstim_delay,
                              args.power_up_only, args.vstim_loss_tick, float(os.environ["SIGNOFF_VSTIM"]),
                              args.vret_lead, args.offset_steps, args.vstim_dip, args.kit_drive))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "channel.log").write_text(run.stdout + run.stderr)
    # The Icarus shim cannot step back when ngspice rejects a time step just after a
    # logic event; it then waits for ngspice to catch up and says "time reversal". The
    # strobe and phase timing below are checked, so those lines are counted, not failed.
    text = run.stdout + run.stderr
    reversals = len(re.findall(r"time reversal .* in Icarus Shim VPI", text))
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|aborted|fatal", line, re.IGNORECASE)
              and "in Icarus Shim VPI" not in line]
    if run.returncode != 0 or errors or not (work / "wave.txt").exists():
        sys.exit("ngspice failed: " + "; ".join(errors[:5]) + f" (see {work / 'channel.log'})")

    printed = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    stresses = {pairs[k][2]: float(printed[f"stress{k}"]) for k in range(len(pairs))}
    stress_where, stress = measure.worst(stresses, "max")
    own_stresses = {label: stresses[label] for a, b, label in pairs if (a, b) in own_pairs}
    own_where, own_stress = measure.worst(own_stresses, "max")
    t, columns = read_columns(work / "wave.txt", 17)
    i_elec, i_vdd, v_vdd, _, _, v_strobe, v_done, v_fault, v_coarse, v_vstim, v_sk, v_sa = columns[:12]
    v_trim = columns[12:]

    # electrode from the first supply edge to the reset release
    reset, _, vstim_end = supply_times(args.vstim_ramp, args.vstim_delay)
    planned_start = CAL_START
    if args.kit_drive:
        reset, planned_start = KIT_RESET, KIT_CAL_START
    if t[-1] < reset - 1e-9:
        sys.exit(f"the transient ended at {t[-1] * 1e6:.1f} us, before the reset release")
    before = t <= reset
    print(f"elec_pu_charge_nc = {measure.integral(t, i_elec, 0.0, reset) * 1e9:.5f}")
    print(f"elec_pu_peak_ua = {np.max(np.abs(i_elec[before])) * 1e6:.4f}")
    print(f"thin_max_v = {stress:.4f}")
    print(f"thin_own_max_v = {own_stress:.4f}")
    print(f"thin device with the largest voltage: {stress_where}", file=sys.stderr)
    print(f"own thin device with the largest voltage: {own_where}", file=sys.stderr)
    if args.power_up_only:
        return
    # calibration tick 0 is the first COARSE edge
    coarse_edges = measure.crossings(t, v_coarse, vdd / 2, +1)
    if len(coarse_edges) == 0:
        sys.exit("COARSE never rose: calibration did not start")
    cal_start = coarse_edges[0]
    if args.vstim_delay is None:
        if abs(cal_start - planned_start) > (CAL_LATE + 0.1) * TICK:
            sys.exit(f"calibration started at {cal_start * 1e6:.2f} us, planned {planned_start * 1e6:.2f} us")
    else:
        print(f"cal_after_vstim_us = {(cal_start - vstim_end) * 1e6:.3f}")
    interval = cal_start + CAL_TICKS * TICK
    if args.vstim_loss_tick is not None:
        loss_figures(t, i_elec, v_vstim, args.vstim_loss_tick, interval)
        return
    if args.vstim_dip is not None:
        dip_figures(t, i_elec, v_coarse, v_done, v_sk, v_sa, vdd, args.vstim_dip)
        return
    if t[-1] < interval + (END_TICK - 0.01) * TICK:
        sys.exit(f"the transient ended at {t[-1] * 1e6:.1f} us")

    # the search strobed where the sequencer plans it and finished once
    strobe_edges = measure.crossings(t, v_strobe, vdd / 2, +1)
    planned = np.array([cal_start + tick * TICK for tick in STROBE_TICKS])
    if len(strobe_edges) < 5 or np.max(np.abs(strobe_edges[:5] - planned)) > 0.5e-6:
        sys.exit(f"strobes at {strobe_edges} us, planned {planned}")
    done_edges = measure.crossings(t, v_done, vdd / 2, +1)
    if len(done_edges) != 1:
        sys.exit("CAL_DONE did not rise once")
    trim_found = int(measure.trim_value([v[-1] for v in v_trim], vdd))
    print(f"cal_time_us = {(done_edges[0] - reset) * 1e6:.3f}")
    print(f"trim_found = {trim_found}")
    print(f"cal_fault = {int(v_fault[-1] > vdd / 2)}")
    if v_fault[-1] > vdd / 2:
        sys.exit(f"the search ended on trim {trim_found}: CAL_FAULT blocks the interval")

    balance = pulse_balance(t, i_elec, v_sk, v_sa, vdd, interval)
    standby = measure.mean_power(t, v_vdd, -i_vdd, interval + STANDBY_TICKS[0] * TICK,
                                 interval + STANDBY_TICKS[1] * TICK)

    print(f"elec_left_nc = {measure.integral(t, i_elec, t[0], interval) * 1e9:.5f}")
    print(f"mismatch_pct = {balance['mismatch_pct']:.5f}")
    print(f"i_anod_ua = {balance['i_anod'] * 1e6:.3f}")
    print(f"i_cath_ua = {balance['i_cath'] * 1e6:.3f}")
    print(f"width_cath_us = {balance['width_cath'] * 1e6:.5f}")
    print(f"width_anod_us = {balance['width_anod'] * 1e6:.5f}")
    print(f"width_diff_ns = {(balance['width_cath'] - balance['width_anod']) * 1e9:.2f}")
    print(f"standby_uw = {standby * 1e6:.3f}")
    if args.model:
        predicted, terms = channel_model.predict(args.code, work / "model", root, args.offset_steps * STEP_CODE15)
        print(f"model_trim_found = {terms['trim_found']}")
        print(f"model_mismatch_pct = {predicted:.5f}")
        print(f"agreement_pp = {abs(predicted - balance['mismatch_pct']):.5f}")
    print(f"logic steps waited for ngspice (time reversal notes): {reversals}", file=sys.stderr)


if __name__ == "__main__":
    main()
