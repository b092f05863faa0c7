"""Whole channel powering up with en strapped high, in each supply order."""

import sys
import time
from pathlib import Path

from . import kit, template

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["gilbert", "ports", "bias", "opamp", "lowpass", "dac", "comparator", "por", "channel"]

DECK = """Whole channel during a vcc ramp
{header}
{includes}
.include {cells}
{template}

{supplies}
Vref ref_source 0 0.6
Rref ref_source ref 50
Ren vddd en 1k
Rrecal recal 0 1k
Vclk clk_source 0 pulse(0 {{vddd}} 12.5n 0.5n 0.5n 24.5n 50n)
Rclk clk_source clk 50
Rrf rf 0 50
Xchannel rf tmpl ref out clk en recal done code0 code1 code2 code3 code4 code5 vcc vddd 0 channel
Cdone done 0 10f

* This run records events, not millivolts: reltol 1e-3 with a 1e12 ohm shunt on every node.
* The SAR's d_cosim cuts trtol to 1, which these runs keep: at 7 the vcc-last run stopped at 3.84 us.
.option method={method} reltol=1e-3 rshunt=1e12
.control
save v(vcc) v(vddd) v(done) v(out) v(ref) v(xchannel.vcc_good) v(xchannel.vddd_good) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 0.5n {stop}u 0 5n uic
let last = length(v(done)) - 1
let half_rail = 0.5*v(vddd)[last]
meas tran good_at when v(xchannel.vcc_good)=$&half_rail rise=last
meas tran vcc_at_good find v(vcc) at=$&good_at
meas tran por_at when v(xchannel.vddd_good)=$&half_rail rise=last
meas tran vddd_at_por find v(vddd) at=$&por_at
meas tran done_at when v(done)=$&half_rail rise=1
meas tran vcc_at_done find v(vcc) at=$&done_at
meas tran vddd_at_done find v(vddd) at=$&done_at
let offset = v(out) - v(ref)
meas tran held avg offset from={hold_from}u to={stop}u
let code_final = (v(code0)[last] gt half_rail) + 2*(v(code1)[last] gt half_rail) + 4*(v(code2)[last] gt half_rail) + 8*(v(code3)[last] gt half_rail) + 16*(v(code4)[last] gt half_rail) + 32*(v(code5)[last] gt half_rail)
echo "good_at_s = $&good_at"
echo "vcc_at_good_v = $&vcc_at_good"
echo "por_at_s = $&por_at"
echo "vddd_at_por_v = $&vddd_at_por"
echo "done_at_s = $&done_at"
echo "vcc_at_done_v = $&vcc_at_done"
echo "vddd_at_done_v = $&vddd_at_done"
echo "held_offset_v = $&held"
echo "code_final = $&code_final"
.endc
.end
"""


# supply orders: (title, supply sources, stop and hold window in us, template delay in ns,
# integration method)
# The template starts once the pair has come up, after the supply that enables the channel, and
# before the first trial: ngspice's self-heating HBT model stalls when a pulse meets the pair while
# it turns on (doc/failures.rst). vcc_good rises near 9.4 us in vcc_last and the vddd flag near
# 3.35 us in vddd_last, and the first trial ends about 0.56 us after that. Each order uses the
# integration method that ran through: gear stopped vcc_last at 10.41 us and trap stopped
# vddd_last at 4.96 us, both on "timestep too small" in a quad HBT.
ORDERS = {
    "vcc_last": (
        "vddd first, then vcc from 0 to 3.3 V in 10 us",
        "Vvddd vddd 0 pwl(0 0 0.2u {vddd})\nVvcc vcc 0 pwl(0 0 0.5u 0 10.5u {vdd})",
        14, 13.5, 7000, "trap"),
    "vddd_last": (
        "vcc first, then vddd from 0 to 1.2 V in 2 us",
        "Vvcc vcc 0 pwl(0 0 0.2u {vdd})\nVvddd vddd 0 pwl(0 0 2u 0 4u {vddd})",
        8, 7.5, 3800, "gear"),
}


def run_order(order, corner, includes, cells):
    title, supplies, stop, hold_from, delay_ns, method = ORDERS[order]
    pulses = "\n".join(template.source_lines(delay_ns))
    deck = DECK.format(header=kit.header(corner), includes=includes, root=ROOT, cells=cells,
                       supplies=supplies, stop=stop, hold_from=hold_from, template=pulses,
                       method=method)
    print(f"ramp: whole channel at tt, en tied to vddd, {title}", flush=True)
    started = time.time()
    found = kit.values(kit.run(deck, ROOT / "build" / "ramp" / order, "ramp", timeout=6 * 3600))
    return record(order, found, (time.time() - started) / 60)


NEEDED = ["good_at_s", "vcc_at_good_v", "por_at_s", "vddd_at_por_v", "done_at_s", "vcc_at_done_v",
          "vddd_at_done_v", "held_offset_v", "code_final"]


def record(order, found, minutes):
    """The reStructuredText record of one run from the figures its deck printed."""
    title, _, stop, hold_from, delay_ns, method = ORDERS[order]
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise kit.SimulationError(f"the {order} deck did not print {', '.join(missing)}")
    code = found["code_final"]
    if code != int(code) or not 0 <= code <= 63:
        raise kit.SimulationError(f"the {order} deck printed code_final = {code}, not a 6-bit code")
    return [
        f".. Written by python3 -m amacorrelator.ramp {order} (make ramp); do not edit.",
        "",
        title,
        "-" * len(title),
        "",
        f"The run took {minutes:.0f} minutes with method={method}. Template pulses start at "
        f"{delay_ns / 1000:g} us.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Event",
        "     - Time (us)",
        "     - vcc (V)",
        "     - vddd (V)",
        "   * - vddd power-on flag rises",
        f"     - {found['por_at_s'] * 1e6:.2f}",
        "     -",
        f"     - {found['vddd_at_por_v']:.2f}",
        "   * - vcc_good rises",
        f"     - {found['good_at_s'] * 1e6:.2f}",
        f"     - {found['vcc_at_good_v']:.2f}",
        "     -",
        "   * - done rises",
        f"     - {found['done_at_s'] * 1e6:.2f}",
        f"     - {found['vcc_at_done_v']:.2f}",
        f"     - {found['vddd_at_done_v']:.2f}",
        "",
        f"The search held code {int(code)}, and out - ref averaged "
        f"{found['held_offset_v'] * 1e3:.2f} mV from {hold_from} to {stop} us.",
        "",
    ]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if not args or args[0] not in ORDERS:
        print(f"usage: python -m amacorrelator.ramp {{{','.join(ORDERS)}}} [record]", file=sys.stderr)
        return 2
    order = args[0]
    record = Path(args[1]) if len(args) > 1 else ROOT / "build" / "ramp" / f"{order}.rst"
    corner = kit.corners()["tt"]
    # the channel finds the SAR's d_cosim library under $ROOT, which signoff fills in for its benches
    folder = ROOT / "build" / "ramp" / order
    folder.mkdir(parents=True, exist_ok=True)
    channel = folder / "channel.spice"
    channel.write_text((ROOT / "spice" / "channel.spice").read_text().replace("$ROOT", str(ROOT)))
    includes = "\n".join(f".include {ROOT}/spice/{cell}.spice" for cell in CELLS if cell != "channel")
    includes += f"\n.include {channel}"
    cells = kit.pdk_models().parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    lines = run_order(order, corner, includes, cells)
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text("\n".join(lines))
    print(f"ramp: wrote {record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except kit.SimulationError as error:
        print(f"ramp: {error}", file=sys.stderr)
        sys.exit(1)
