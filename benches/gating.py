#!/usr/bin/env python3
"""Carrier shift when the prescaler is gated, run by signoff as the command of bench "gating".

The VCO runs on the corner's own band (the one nearest 2450 MHz at VMID, from
the loop bench's band runs) with VCTRL started at VMID and held by the loop filter, the prescaler
divides into div8 and the PRESC pin's buffer as in the macro, and its EN falls
halfway, as DIV_EN falls at the end of OPEN. The carrier over at least 1000
cycles before and after is printed, with their difference: the part of the
carrier error that the open loop can no longer correct, supply pushing by the
prescaler's current included. The presc deck gives the same change as a
small-signal capacitance about the self-bias point, which does not see the
full tank swing.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from freq import RecordError, mean_level, measure, read_record  # noqa: E402
from loop import F_TARGET, RUN, VMID, fail, includes, ngspice  # noqa: E402
from model_params import BlockError, vco_levels  # noqa: E402

FIRST_BAND = 7
STEP = 5e-12
T_START = 50e-9
WINDOW = 420e-9
T_GATE = T_START + WINDOW + 10e-9
T_STOP = T_GATE + 30e-9 + WINDOW
# the lpf's node between R1 and C1
LPF_NODE = "zero"


def own_band():
    """Walks from band 7 toward 2450 MHz at VMID until the carrier crosses it, keeping the nearer band."""
    freqs = {}

    def freq(band):
        if band not in freqs:
            freqs[band], = vco_levels(os.path.join(RUN, f"band{band:02d}"), band, [VMID])
            print(f"band{band:02d}_mhz = {freqs[band] / 1e6:.3f}")
        return freqs[band]

    band = FIRST_BAND
    # a higher code adds bank capacitance, so it lowers the carrier
    direction = 1 if freq(band) > F_TARGET else -1
    while 0 <= band + direction <= 15:
        following = band + direction
        if (freq(following) - F_TARGET) * (freq(band) - F_TARGET) <= 0:
            if abs(freq(following) - F_TARGET) < abs(freq(band) - F_TARGET):
                band = following
            break
        band = following
    return band


def deck(band):
    bits = " ".join("vdd" if band >> i & 1 else "0" for i in range(4))
    return ("vco and prescaler, prescaler gated halfway\n"
            + includes()
            + "xsupply vdd vddv 0 supply_split\n"
            "xantenna la_p la_n 0 loop_antenna\n"
            # VCTRL floats on the filter as in TX: 1 Gohm against 36 pF is far longer than the run
            f"vctrl vctrl_src 0 dc {VMID}\n"
            "rctrl vctrl_src vctrl 1g\n"
            "xlpf vctrl 0 lpf\n"
            f"ven en_src 0 pwl(0 {{vdd}} {T_GATE:.6e} {{vdd}} {T_GATE + 100e-12:.6e} 0)\n"
            "xbuf_en en en_src vdd 0 sg13g2_buf_2\n"
            # FSK at 0 and VCO_EN at VDD, as in the loop bench's band runs
            f"xvco la_p la_n vctrl {bits} 0 vddv vddv 0 vco\n"
            "xpresc la_p la_n en presc_out vdd 0 presc\n"
            "xdiv8 presc_out vdd div_out vdd 0 div8\n"
            "xbuf_presc presc_pin presc_out vdd 0 sg13g2_buf_2\n"
            "xbuf_div div_pin div_out vdd 0 sg13g2_buf_2\n"
            "xdecap vdd 0 vdd_decap\n"
            "xdecapv vddv 0 vddv_decap\n"
            f".ic v(la_p)=0.9 v(la_n)=0.3 v(vctrl)={VMID} v(xlpf.{LPF_NODE})={VMID}\n"
            ".option reltol=1e-5 rshunt=1e12\n"
            f".tran {STEP} {T_STOP:.6e} 0 {STEP}\n"
            ".save v(la_p) v(la_n) v(vctrl)\n"
            ".control\nrun\n"
            "wrdata tank.txt v(la_p)-v(la_n)\n"
            "wrdata vctrl.txt v(vctrl)\n"
            "quit\n.endc\n.end\n")


def main():
    try:
        band = own_band()
    except (BlockError, RecordError) as error:
        fail(str(error))
    folder = os.path.join(RUN, "gating")
    log = ngspice(folder, "gating.sp", deck(band))
    # without its .ic, C1 would start at 0 V and pull VCTRL far from VMID
    if "IC on non-existent node" in log:
        fail(f"the lpf has no node {LPF_NODE}: {folder}/gating.sp.log")
    record = os.path.join(folder, "tank.txt")
    vctrl = os.path.join(folder, "vctrl.txt")
    try:
        on = measure(record, T_START, T_START + WINDOW, correct=True)["freq_hz"]
        off = measure(record, T_GATE + 30e-9, T_STOP, correct=True)["freq_hz"]
        vctrl_on = mean_level(*read_record(vctrl, T_START, T_START + WINDOW))
        vctrl_off = mean_level(*read_record(vctrl, T_GATE + 30e-9, T_STOP))
    except RecordError as error:
        fail(str(error))
    print(f"band = {band}")
    print(f"freq_on_mhz = {on / 1e6:.4f}")
    print(f"freq_off_mhz = {off / 1e6:.4f}")
    print(f"gate_khz = {(off - on) / 1e3:.2f}")
    print(f"vctrl_on_v = {vctrl_on:.5f}")
    print(f"vctrl_step_mv = {(vctrl_off - vctrl_on) * 1e3:.3f}")


if __name__ == "__main__":
    main()
