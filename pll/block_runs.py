"""Single transistor runs read by the calibration and the detector and pump bench: the rc_cal
start-to-done time at one code, and the ring frequency at one band and control voltage."""

import re
from pathlib import Path

from pll import deck, filter_measure, spice, vco_measure
from pll.measure import MeasurementError

RC_CAL_DECK = spice.ROOT / "benches" / "rc_cal.cir"
RC_CAL_LOOP = "let code = 0\nwhile code < 32\n"

SETTLE_PERIODS = 3
MEASURED_PERIODS = 5
STEPS_PER_PERIOD = 50
MAX_STEP = 5e-12

# ring nodes at start: a running pattern, so that no run begins in the latch state
RING_START = {"p0": "0.45*vdd", "p1": "0.45*vdd", "p2": "0.45*vdd", "p7": "0.45*vdd",
              "p3": "0", "p4": "0", "p5": "0", "p6": "0", "iring": "0.45*vdd",
              "xv2i.mirror": "vdd-0.25"}
# dynamic nodes of div2, held while the operating point is found
DIVIDER_STATE = {"xdiv.vd2": "{vdd}", "xdiv.pre": "{vdd}", "xdiv.sense": "0", "half": "0",
                 "halfb": "{vdd}"}


def has_cell(netlist, cell):
    return re.search(rf"^\.subckt\s+{cell}\b", netlist, re.IGNORECASE | re.MULTILINE) is not None


def rc_cal_delay(context, code, folder):
    """Start-to-done time of rc_cal at one rtrim code, from the rc_cal deck run at that code alone."""
    text = RC_CAL_DECK.read_text()
    if RC_CAL_LOOP not in text:
        raise MeasurementError(f"{RC_CAL_DECK.name} no longer holds the code loop read here")
    text = text.replace(RC_CAL_LOOP, f"let code = {code}\nwhile code < {code + 1}\n")
    log, cpu = spice.run(deck.assemble(text, context["header"], context["netlist"]),
                         Path(folder), f"rc_cal_code{code:02d}")
    return filter_measure.rc_cal_rows(log, [code])[code][0], cpu


def oscillator_netlist(control, divider, core="vdd", buffer="vdd", divider_supply="vdd"):
    """V-to-I, ring, band bank and output buffer with vctrl driven through the filter's third-pole
    resistor, the buffer loaded by 20 fF and the divide-by-2 (or its input capacitance), and the
    wires between blocks. Returns the netlist and the .ic line of the divider's dynamic nodes."""
    if divider:
        load = (f"xdiv out half halfb {divider_supply} 0 div2\n"
                "Chalf half 0 {wire_block*cap_scale}\nChalfb halfb 0 {wire_block*cap_scale}\n")
        state = ".ic " + " ".join(f"v({node})={level}" for node, level in DIVIDER_STATE.items())
    else:
        load, state = "Cdivider out 0 {0.5f*cap_scale}\n", ""
    wires = "".join(f"Cwire_{net} {net} 0 {{wire_block*cap_scale*ring_wire_factor}}\n"
                    for net in ["iring"] + [f"p{k}" for k in range(8)])
    return f"""* control voltage through the filter's third-pole resistor
Vcontrol filter 0 {control}
Rthird filter vctrl {{20k*res_scale}}
Cwire_vctrl vctrl 0 {{wire_block*cap_scale}}

xv2i vctrl iring {core} 0 v2i
xring iring p0 p1 p2 p3 p4 p5 p6 p7 {core} 0 ring
xbank p0 p1 p2 p3 p4 p5 p6 p7 band0 band1 band2 band3 {core} 0 bandbank
xbuf p0 p4 out {buffer} 0 outbuf
Cout out 0 {{20f*cap_scale}}
{load}
{wires}""", state


def oscillator_deck(context, band, vctrl, name, guess):
    """The oscillator at one band and control voltage. The step and the length are sized for a
    frequency between 0.7 and 1.4 times the guess."""
    step = min(MAX_STEP, 1.0 / (STEPS_PER_PERIOD * 1.4 * guess))
    stop = (SETTLE_PERIODS + MEASURED_PERIODS + 1) / (0.7 * guess)
    body, state = oscillator_netlist(f"{vctrl:.6f}", has_cell(context["netlist"], "div2"))
    bands = "\n".join(f"Vband{bit} band{bit} 0 {{vdd*{(band >> bit) & 1}}}" for bit in range(4))
    ring = " ".join(f"v({node})={{{level}}}" for node, level in RING_START.items())
    text = f"""oscillator at band {band} and {vctrl:.4f} V
Vdd vdd 0 {{vdd}}
{bands}

{body}.ic {ring}
{state}
.option method=trap trtol=1 rshunt=1e9
.control
save v(p0) v(p4) v(iring)
tran {step:.4g} {stop:.4g} 0 {step:.4g}
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata {name}.txt v(p0) v(p4) v(iring)
echo bench done
.endc
.end
"""
    return text, stop


def oscillator(context, band, vctrl, folder, name, guess):
    """(frequency, mean supply node of the ring, CPU seconds) of one oscillator run."""
    text, stop = oscillator_deck(context, band, vctrl, name, guess)
    _, cpu = spice.run(deck.assemble(text, context["header"], context["netlist"]), Path(folder), name)
    table = spice.read_table(Path(folder) / f"{name}.txt")
    time = table["time"]
    start = stop * SETTLE_PERIODS / (SETTLE_PERIODS + MEASURED_PERIODS + 1)
    try:
        frequency, _ = vco_measure.oscillation(time, table["v(p0)"], table["v(p4)"], start,
                                               MEASURED_PERIODS, min_swing=0.2)
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    late = time >= start
    return frequency, float(table["v(iring)"][late].mean()), cpu


# rough tuning law of the typical corner, only to size the first run of a search
TYPICAL_FREQUENCY = 4.4e9
TYPICAL_WINDOW = (0.20, 0.45)
TYPICAL_TUNING = 1.3
TYPICAL_BAND_STEP = 0.12


def typical_frequency(band, vctrl):
    share = (vctrl - TYPICAL_WINDOW[0]) / (TYPICAL_WINDOW[1] - TYPICAL_WINDOW[0])
    return TYPICAL_FREQUENCY * (1 + (TYPICAL_TUNING - 1) * share) / (1 + TYPICAL_BAND_STEP * band)


class Oscillator:
    """Oscillator runs at one corner, each sized from the nearest run already made."""

    def __init__(self, context, folder):
        self.context, self.folder = context, Path(folder)
        self.frequencies, self.supply_nodes = {}, {}
        self.cpu = 0.0

    def guess(self, band, vctrl):
        if not self.frequencies:
            return typical_frequency(band, vctrl)
        (near_band, near_vctrl), frequency = min(
            self.frequencies.items(), key=lambda item: (abs(item[0][0] - band), abs(item[0][1] - vctrl)))
        return frequency * typical_frequency(band, vctrl) / typical_frequency(near_band, near_vctrl)

    def __call__(self, band, vctrl):
        key = (band, round(vctrl, 6))
        if key not in self.frequencies:
            name = f"oscillator_band{band:02d}_{round(vctrl * 1e4):04d}"
            frequency, supply, cpu = oscillator(self.context, band, vctrl, self.folder, name,
                                                self.guess(band, vctrl))
            self.frequencies[key], self.supply_nodes[key] = frequency, supply
            self.cpu += cpu
        return self.frequencies[key]


class RcCal:
    """rc_cal runs at one corner."""

    def __init__(self, context, folder):
        self.context, self.folder = context, Path(folder)
        self.delays = {}
        self.cpu = 0.0

    def __call__(self, code):
        if code not in self.delays:
            self.delays[code], cpu = rc_cal_delay(self.context, code, self.folder)
            self.cpu += cpu
        return self.delays[code]
