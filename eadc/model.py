"""The real-number core model around eadc_ctrl in ngspice's d_cosim: its parameters from block
simulations at the bench's corner, and conversions run through it."""

import bisect
import dataclasses
import re
import shutil
import subprocess
import sys

from . import pins
from .tester import FREF_HALF_S, RELEASE_S, ROOT, Conversion, corner_header, input_sources

LIBRARY = ROOT / "build/rtl/eadc_model_cosim.so"
VOLTS_PER_CODE = 20e-6
CODE_BITS = 16
# The FC phase against the ramp release moves by a period over this many conversions
PHASES = 8
FC_HZ = 200e6 * (1 + 1 / (400 * PHASES))
GAIN_CODES = range(16)
# The gain legs are binary-weighted units of one ramp current, so on the nominal device the slope is
# linear in the code, and the model bench measures four codes and the nominal one.
BENCH_GAIN_CODES = (0, 5, 10, 15)
# Levels of the delay fit, and the ramp span below all of them that gives the slope
LEVELS_V = (0.225, 0.3, 0.375)
SLOPE_SPAN_V = (0.10, 0.20)
# Runs from t = 0, with the release at 100 ns: the slowest ramp reaches the span's top by 0.8 us, an
# edge at 0.375 V comes by 1.1 us, and 2.5 us is well past the FS high half
SLOPE_RUN_S = 0.8e-6
EDGE_RUN_S = 1.2e-6
RAMP_TOP_RUN_S = 2.5e-6
OUTPUT_DELAY_S = 100e-12
# Trip step per OTRIM code that guides the coarse sweep (comp_otrim gives 0.3 mV)
TRIP_STEP_V = 0.3e-3
OUTPUTS = ["pulsep", "pulsem", "ramp_rst", "dv", "sign1", "sign0", "mag3", "mag2", "mag1", "mag0"]


@dataclasses.dataclass
class Parameters:
    """Block parameters in the model's own file format; pairs are (VINP side, VINM side)."""

    release_delay_ns: float
    ramp_top_v: float
    pedestal_v: tuple
    offset_v: tuple
    delay_ns: tuple
    delay_ns_per_v: tuple
    slope_v_per_ns_plus: list
    slope_v_per_ns_minus: list
    otrim_offset_v: list

    def text(self):
        lines = []
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, (list, tuple)) else [value]
            lines.append(" ".join([field.name, *(f"{number:.9g}" for number in values)]))
        return "\n".join(lines) + "\n"


# Block simulations

def blocks_deck(environment, gain_codes):
    """Ramps loaded by their comparators and pulse formers, released through eadc_release as the logic
    drives it, at the given gain codes with both inputs at VREF, then at the code nearest 0.5 V/us (linear
    between the measured codes) with the inputs apart."""
    vdd = environment.vdd
    runs = []
    for code in gain_codes:
        runs += gain_run(code, vdd)
    runs += ["let nominal = 0", "let best = 1e9"]
    for code, ((low, high), weight) in enumerate(neighbours(gain_codes, GAIN_CODES)):
        mean = (f"((slopes_p[{low}] + slopes_m[{low}]) * {1 - weight:.6g}"
                f" + (slopes_p[{high}] + slopes_m[{high}]) * {weight:.6g}) / 2")
        runs += [f"let mean = {mean}", "if abs(mean - 0.0005) < best", "  let best = abs(mean - 0.0005)",
                 f"  let nominal = {code}", "end"]
    runs += ["echo nominal_code = $&nominal", *gain_bits("nominal", vdd)]
    # The last run goes on past the FS high half, which gives the ramp top
    for name, (vinp, vinm), stop in (("low", (LEVELS_V[0], LEVELS_V[2]), EDGE_RUN_S), ("mid", (LEVELS_V[1],) * 2, EDGE_RUN_S),
                                     ("high", (LEVELS_V[2], LEVELS_V[0]), RAMP_TOP_RUN_S)):
        runs += [*edges_run(vinp, vinm, name, stop), "destroy all"]
    return f"""model blocks: ramps, comparators, pulse formers and release delay
.include "{corner_header(environment, environment.folder)}"
.temp {environment.temp}
.include "{environment.netlist}"

vdd VDD 0 {vdd}
iref IREF 0 dc 1u
riref IREF 0 10g
{chr(10).join(f"vgt{bit} gt{bit} 0 dc 0" for bit in range(4))}

* ramp_rst as the logic drives it, released at 100 ns
vrst rst_bar 0 pwl(0 0 100n 0 100.1n {vdd})
xrst rst_bar 0 0 VDD VDD rst sky130_fd_sc_hd__inv_2
xrelease VDD 0 rst rst_core eadc_release

xramps VDD 0 IREF gt0 gt1 gt2 gt3 rst_core rampp rampm pbias eadc_ramps

{input_sources()}
xcompp VDD 0 rampp vinp cmpp pbias 0 0 0 0 0 0 eadc_comp
xcompm VDD 0 rampm vinm cmpm pbias 0 0 0 0 0 0 eadc_comp
xpulsep VDD 0 cmpp rst_core pulsep eadc_pulse
xpulsem VDD 0 cmpm rst_core pulsem eadc_pulse
xloadp pulsep 0 0 VDD VDD pulsep_load sky130_fd_sc_hd__buf_1
xloadm pulsem 0 0 VDD VDD pulsem_load sky130_fd_sc_hd__buf_1

.option klu
.control
set num_threads=1
let half = {vdd / 2}
let slopes_p = vector(16)
let slopes_m = vector(16)
{chr(10).join(runs)}
.endc
.end
"""


def neighbours(measured, codes):
    """For each code, the measured codes on either side and the weight of the upper one."""
    measured = sorted(measured)
    if measured[0] > min(codes) or measured[-1] < max(codes):
        raise ValueError("the measured codes do not span the range")
    pairs = []
    for code in codes:
        upper = next(index for index, point in enumerate(measured) if point >= code)
        if measured[upper] == code:
            pairs.append(((code, code), 0.0))
            continue
        low, high = measured[upper - 1], measured[upper]
        pairs.append(((low, high), (code - low) / (high - low)))
    return pairs


def gain_bits(variable, vdd):
    lines = []
    for bit in range(4):
        lines += [f"let level = {vdd} * (floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)}))",
                  f"alter vgt{bit} dc = $&level"]
    return lines


def gain_run(code, vdd):
    """The slope of both ramps at one gain code, with the inputs at VREF, up to the top of the span."""
    name = f"code{code}"
    return [f"let code = {code}", *gain_bits("code", vdd), *edges_run(pins.VREF, pins.VREF, name, SLOPE_RUN_S, False),
            f"let const.slopes_p[{code}] = slope_p_{name}", f"let const.slopes_m[{code}] = slope_m_{name}",
            "destroy all"]


def edges_run(vinp, vinm, name, stop_s, edges=True):
    """One release: the release time, each ramp's slope and pedestal over the span below the inputs,
    and each pulse former's edge and the ramps' highest level if asked for."""
    low, high = SLOPE_SPAN_V
    lines = [f"alter vvinp dc = {vinp}", f"alter vvinm dc = {vinm}", f"tran 1n {stop_s:.6g} 0 5n",
             f"meas tran t_release_{name} when v(rst_core)=$&half fall=1",
             f"echo release_{name} = $&t_release_{name}"]
    for side in ("p", "m"):
        lines += [f"meas tran t_low_{side}_{name} when v(ramp{side})={low} rise=1",
                  f"meas tran t_high_{side}_{name} when v(ramp{side})={high} rise=1",
                  f"let slope_{side}_{name} = {high - low} / (t_high_{side}_{name} - t_low_{side}_{name}) * 1e-9",
                  f"let pedestal_{side}_{name} = {low} - slope_{side}_{name} * (t_low_{side}_{name} - t_release_{name}) * 1e9",
                  f"echo slope_{side}_{name} = $&slope_{side}_{name}",
                  f"echo pedestal_{side}_{name} = $&pedestal_{side}_{name}"]
        if edges:
            lines += [f"meas tran t_pulse_{side}_{name} when v(pulse{side})=$&half rise=1",
                      f"meas tran top_{side}_{name} max v(ramp{side})",
                      f"let edge_{side}_{name} = (t_pulse_{side}_{name} - t_release_{name}) * 1e9",
                      f"echo edge_{side}_{name} = $&edge_{side}_{name}",
                      f"echo top_{side}_{name} = $&top_{side}_{name}"]
    return lines + [f"echo input_{name} = {vinp} {vinm}"]


def trips_deck(environment, otrim_codes):
    """The comparator's trip level per OTRIM code on an ideal ramp, biased by a real mirror."""
    vdd = environment.vdd
    codes = list(otrim_codes)
    runs = [line for index, code in enumerate(codes)
            for line in trip_run(code, vdd, codes[index - 1] if index else None)]
    return f"""model trips: eadc_comp trip level against VIN = {pins.VREF} V per OTRIM code
.include "{corner_header(environment, environment.folder)}"
.temp {environment.temp}
.include "{environment.netlist}"
.include "{ROOT}/spice/eadc_mirror.sp"

vdd vdd 0 {vdd}

* 1 uA out of IREF, held after the first operating point at the voltage the source gave it, since
* with the current source alone every DC point falls back to gmin stepping
iref iref 0 1u
rref iref 0 10g
rhold iref hold 1e15
vhold hold 0 0
vgt_on gt_on 0 {vdd}
vrp irp 0 {pins.VREF}
vrm irm 0 {pins.VREF}
xbias vdd 0 iref gt_on gt_on gt_on 0 irp irm pbias eadc_mirror

vtrip_in trip_in 0 dc {pins.VREF}
vtrip_ramp trip_ramp 0 dc {pins.VREF}
{chr(10).join(f"vtot{bit} tot{bit} 0 dc 0" for bit in range(6))}
xtrip vdd 0 trip_ramp trip_in trip_out pbias tot0 tot1 tot2 tot3 tot4 tot5 eadc_comp
xtrip_load vdd 0 trip_out 0 trip_q eadc_pulse

.control
set num_threads=1
let half = {vdd / 2}
let trips = vector(64)
op
let iref_volts = v(iref)
alter vhold dc = iref_volts
alter rhold = 1
destroy all
{chr(10).join(runs)}
.endc
.end
"""


def otrim_tag(code):
    return f"{'m' if code < 0 else 'p'}{abs(code)}"


def trip_run(code, vdd, previous=None):
    """The comparator copy's trip level at one OTRIM code: a coarse sweep around the level that the
    previous code predicts (the whole span for the first, or when the trip lies outside), then a fine
    one that starts well below the trip, because a first point near it can converge on the switched
    branch."""
    tag = otrim_tag(code)
    lines = [f"alter vtot{bit} dc = {vdd * level}" for bit, level in enumerate(pins.otrim_bits(code))]
    full = "dc vtrip_ramp 0.25 0.35 0.0005"
    if previous is None:
        lines.append(full)
    else:
        gap = code - previous
        centre = f"const.trips[{previous - pins.OTRIM_RANGE[0]}] + {gap * TRIP_STEP_V:.6g}"
        margin = 0.001 + abs(gap) * TRIP_STEP_V / 3
        lines += [f"let lo = {centre} - {margin:.6g}", f"let hi = {centre} + {margin:.6g}",
                  "set lovalue = $&lo", "set hivalue = $&hi", "dc vtrip_ramp $lovalue $hivalue 0.0001",
                  "let last = length(v(trip_out)) - 1",
                  "if v(trip_out)[0] gt half or v(trip_out)[last] lt half",
                  "  destroy all", f"  {full}", "end"]
    return lines + [
        f"meas dc coarse_{tag} when v(trip_out)=$&half rise=1",
        f"let lo = coarse_{tag} - 0.001",
        f"let hi = coarse_{tag} + 0.001",
        "set lovalue = $&lo",
        "set hivalue = $&hi",
        "destroy all",
        "dc vtrip_ramp $lovalue $hivalue 0.00002",
        f"meas dc trip_{tag} when v(trip_out)=$&half rise=1",
        f"echo trip_{tag} = $&trip_{tag}",
        f"let const.trips[{code - pins.OTRIM_RANGE[0]}] = trip_{tag}",
        "destroy all",
    ]


def figures(text, name):
    """Every 'name = value' line the deck echoed, and a check that one is there."""
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    if name not in found:
        raise ValueError(f"the block deck printed no {name}")
    return found


def characterize(environment, otrim_codes=(-32, 0, 31), gain_codes=BENCH_GAIN_CODES):
    """Block parameters at the environment's corner, and the gain code nearest 0.5 V/us. OTRIM offsets
    between the measured codes are linear, as the trim DAC is binary-weighted."""
    folder = environment.folder
    folder.mkdir(parents=True, exist_ok=True)
    text = run_deck(folder, "model_blocks", blocks_deck(environment, gain_codes))
    text += run_deck(folder, "model_trips", trips_deck(environment, otrim_codes))
    try:
        return parameters_from(text, otrim_codes, gain_codes)
    except (ValueError, KeyError, AttributeError) as error:
        sys.exit(f"the block decks' output is incomplete ({error}), see {folder}/model_blocks.log and model_trips.log")


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*(Error|Fatal)|aborted", run.stdout + run.stderr, re.M | re.I):
        sys.exit(f"the deck {name} failed, see {log}")
    return run.stdout


def parameters_from(text, otrim_codes, gain_codes=GAIN_CODES):
    found = figures(text, "nominal_code")
    number = {name: float(value) for name, value in found.items()}
    nominal = int(number["nominal_code"])
    slopes = {}
    for side in "pm":
        measured = {code: number[f"slope_{side}_code{code}"] for code in gain_codes}
        measured[nominal] = number[f"slope_{side}_mid"]
        slopes[side] = interpolate(measured, GAIN_CODES)
    delays = {}
    for side in "pm":
        # Delay after the ramp line of the run at VREF reaches the input, at the three levels of the
        # nominal code. The comparator loads its ramp more as the ramp nears its input, so the slope
        # below 0.2 V moves with the input, and the delay takes up that change.
        # The delay at VREF is the mid run's own, where both comparators trip together as they do near
        # zero input, and the line gives only the change with level. The second comparator of the low
        # and high runs is slower on the VINM side than on the VINP side (69.6 against 64.4 ns at tt),
        # which the whole core does not show, and a line through all three points carried that into
        # 1.7 ns of offset between the sides.
        points = []
        for name in ("low", "mid", "high"):
            vinp, vinm = (float(value) for value in re.search(rf"^input_{name} = (\S+) (\S+)", text, re.M).groups())
            vin = vinp if side == "p" else vinm
            crossing = (vin - number[f"pedestal_{side}_mid"]) / number[f"slope_{side}_mid"]
            points.append((vin, number[f"edge_{side}_{name}"] - crossing))
        if points[1][0] != pins.VREF:
            raise ValueError("the mid run is not at VREF")
        at_reference = points[1][1]
        delays[side] = (at_reference, line_fit(points, pins.VREF)[1])
    trips = {code: number[f"trip_{otrim_tag(code)}"] for code in otrim_codes}
    if 0 not in trips:
        raise ValueError("OTRIM code 0 was not measured")
    table = interpolate(trips, range(pins.OTRIM_RANGE[0], pins.OTRIM_RANGE[1] + 1))
    release = number["release_mid"] - 100.05e-9
    return nominal, Parameters(
        release_delay_ns=release * 1e9,
        ramp_top_v=min(number["top_p_high"], number["top_m_high"]),
        pedestal_v=(number["pedestal_p_mid"], number["pedestal_m_mid"]),
        # the comparators' systematic offset lies in their delay, which is taken from the ramps
        offset_v=(0.0, 0.0),
        delay_ns=(delays["p"][0], delays["m"][0]),
        delay_ns_per_v=(delays["p"][1], delays["m"][1]),
        slope_v_per_ns_plus=slopes["p"],
        slope_v_per_ns_minus=slopes["m"],
        otrim_offset_v=[trip - trips[0] for trip in table],
    )


def line_fit(points, at):
    """Least-squares line through (x, y) points: its value at x = at, and its slope."""
    if len(points) < 2:
        raise ValueError("a line needs two points")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise ValueError("the points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y + slope * (at - mean_x), slope


def interpolate(known, codes):
    """Linear between neighbouring measured codes."""
    return [known[low] + (known[high] - known[low]) * weight for (low, high), weight in neighbours(known, codes)]


# Conversions through the model

def code_of(volts):
    code = round(volts / VOLTS_PER_CODE)
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"{volts} V lies outside the model's input codes")
    return code


def stimulus_line(time_s, levels):
    return f"{time_s:.12g} " + " ".join(f"{level}s" for level in levels)


def stimulus(plan, first_fs_s, lead_conversions=1):
    """d_source lines for FREF, RST_N, GTRIM, OTRIM and both input codes. Conversion k of the plan
    (vinp, vinm, gtrim, otrim) is released at FS rise first_fs_s + 2 us (k + lead), and its inputs and
    codes change 250 ns before it, between FREF edges."""
    period = 4 * FREF_HALF_S
    conversions = len(plan) + lead_conversions + 1
    edges = [FREF_HALF_S / 2 + index * FREF_HALF_S
             for index in range(int((first_fs_s + period * conversions) / FREF_HALF_S) + 2)]
    changes = {first_fs_s + period * (index + lead_conversions) - FREF_HALF_S / 2: case
               for index, case in enumerate(plan)}
    state = {"fref": 0, "rstn": 0, "case": plan[0]}
    events = sorted([(edge, "fref", index % 2 == 0) for index, edge in enumerate(edges)]
                    + [(RELEASE_S, "rstn", 1)] + [(time, "case", case) for time, case in changes.items()],
                    key=lambda event: event[0])
    def on_edge(time):
        offset = (time - edges[0]) % FREF_HALF_S
        return min(offset, FREF_HALF_S - offset) < 1e-9

    if min(changes) <= RELEASE_S or any(on_edge(time) for time in changes):
        raise ValueError("an input change falls on a FREF edge or before the reset's release")

    def levels():
        vinp, vinm, gtrim, otrim = state["case"]
        gtrim_bits, otrim_bits = pins.gtrim_bits(gtrim), pins.otrim_bits(otrim)
        word = [state["fref"], state["rstn"], *reversed(gtrim_bits), *reversed(otrim_bits)]
        for volts in (vinp, vinm):
            code = code_of(volts)
            word += [code >> bit & 1 for bit in reversed(range(CODE_BITS))]
        return [int(level) for level in word]

    lines = [stimulus_line(0.0, levels())]
    for time, name, value in events:
        state[name] = value
        lines.append(stimulus_line(time, levels()))
    return "\n".join(lines) + "\n"


def model_deck(stop_s, fc_hz, fc_phase=0.0, pulses=True):
    """The model deck, with FC shifted by fc_phase, a fraction of its period. d_osc takes the phase in degrees."""
    inputs = (["fref", "rstn"] + [f"gt{bit}" for bit in (3, 2, 1, 0)] + [f"ot{bit}" for bit in range(5, -1, -1)]
              + [f"vp{bit}" for bit in range(CODE_BITS - 1, -1, -1)] + [f"vm{bit}" for bit in range(CODE_BITS - 1, -1, -1)])
    model_inputs = [inputs[0], "fc", *inputs[1:]]
    # d_cosim drops inputs that overflow its queue, and ngspice can take one analog step across
    # many FC edges, so the queue is long. An output that d_cosim finds more than its delay in the
    # past shortens ngspice's step, and after such steps an input was now and then lost (two FREF
    # edges in 14,000 conversions), while a delay longer than the step lost one of two pulse edges
    # close together. Pulse edges are therefore reported only with the step held to the delay, and
    # a sweep of words runs with the pulses unreported, where every output changes on a FREF edge.
    step = OUTPUT_DELAY_S if pulses else 100e-9
    arguments = "" if pulses else ' sim_args=["word"]'
    return f"""eadc core model with eadc_ctrl in d_cosim
vground ground 0 dc 0
rground ground 0 1k
astimulus [{" ".join(inputs)}] stimulus
.model stimulus d_source input_file="stimulus.txt"
vfc_control fc_control 0 dc 0
afc fc_control fc fc_clock
.model fc_clock d_osc cntl_array=[-1 1] freq_array=[{fc_hz:.12g} {fc_hz:.12g}] duty_cycle=0.5 init_phase={360 * (fc_phase % 1):.6g} rise_delay=1e-12 fall_delay=1e-12
amodel [{" ".join(model_inputs)}] [{" ".join(OUTPUTS)}] model
.model model d_cosim simulation="./eadc_model_cosim.so" delay={OUTPUT_DELAY_S:.6g} queue_size=4096{arguments}
.control
set num_threads=1
save ground
tran 1n {stop_s:.9g} 0 {step:.6g}
eprvcd {" ".join(OUTPUTS)} > outputs.vcd
quit
.endc
.end
"""


def read_vcd(text):
    """Changes of each named wire as (time in s, level), in time order."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise ValueError("the VCD has no timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = dict(re.findall(r"\$var wire 1 (\S+) (\S+) \$end", text))
    if not names:
        raise ValueError("the VCD declares no wires")
    body = text.split("$enddefinitions $end", 1)
    if len(body) != 2:
        raise ValueError("the VCD has no end of definitions")
    changes = {name: [] for name in names.values()}
    now = 0.0
    for line in body[1].split():
        if line.startswith("#"):
            now = int(line[1:]) * unit
        elif line[0] in "01xXzZ" and line[1:] in names:
            changes[names[line[1:]]].append((now, line[0]))
        elif line not in ("$dumpvars", "$end"):
            raise ValueError(f"unread VCD line {line!r}")
    return changes


def level_at(changes, when):
    index = bisect.bisect_right(changes, (when, "~")) - 1
    level = changes[index][1] if index >= 0 else None
    if level not in ("0", "1"):
        raise ValueError(f"no logic level at {when:.9g} s")
    return int(level)


def first_rise(changes, after, before):
    for time, value in changes[bisect.bisect_right(changes, (after, "~")):]:
        if time >= before:
            break
        if value == "1":
            return time
    return None


def falls(changes):
    """Times of the falling edges, 1 to 0."""
    return [time for (_, before), (time, value) in zip(changes, changes[1:]) if before == "1" and value == "0"]


def conversions_from(changes, plan, lead_conversions=1):
    """One Conversion for each case of the plan, from the model's ramp_rst, pulses and word."""
    releases = falls(changes["ramp_rst"])
    period = 4 * FREF_HALF_S
    if len(releases) < len(plan) + lead_conversions + 1:
        raise ValueError(f"the model released its ramps {len(releases)} times for {len(plan)} conversions")
    results = []
    for index, (vinp, vinm, _, _) in enumerate(plan):
        start = releases[index + lead_conversions]
        following = releases[index + lead_conversions + 1]
        if abs(following - start - period) > 1e-9:
            raise ValueError(f"the ramp releases at {start:.9g} and {following:.9g} s are no FS period apart")
        read = following - 100e-9
        word = [level_at(changes[name], read) for name in ("sign1", "sign0", "mag3", "mag2", "mag1", "mag0")]
        sign = f"{word[0]}{word[1]}"
        magnitude = int("".join(str(bit) for bit in word[2:]), 2)
        result = Conversion(vinp, vinm, start, first_rise(changes["pulsep"], start, start + period / 2 + 5e-9),
                            first_rise(changes["pulsem"], start, start + period / 2 + 5e-9), sign, magnitude)
        result.data_valid = level_at(changes["dv"], following + 1e-9) == 1
        results.append(result)
    return results


def convert(folder, parameters, plan, fc_hz=FC_HZ, fc_phase=0.0, pulses=True):
    """Run the plan through the model in its own folder: a short run finds the first ramp release,
    and the plan then follows it."""
    folder.mkdir(parents=True, exist_ok=True)
    if not LIBRARY.exists():
        raise SystemExit(f"{LIBRARY} is missing: run make first")
    shutil.copyfile(LIBRARY, folder / LIBRARY.name)
    (folder / "eadc_model.txt").write_text(parameters.text())
    first = falls(run_model(folder, [plan[0]], 10 * FREF_HALF_S, fc_hz, fc_phase)["ramp_rst"])
    if not first:
        raise SystemExit("the model never released its ramps")
    text = stimulus(plan, first[0] - OUTPUT_DELAY_S)
    (folder / "stimulus.txt").write_text(text)
    stop = first[0] + 4 * FREF_HALF_S * (len(plan) + 2)
    changes = run_model(folder, None, stop, fc_hz, fc_phase, pulses)
    return conversions_from(changes, plan)


def run_model(folder, plan, stop_s, fc_hz, fc_phase=0.0, pulses=False):
    if plan is not None:
        # a plan whose inputs change after the stop time: only the reset and FREF matter here
        text = stimulus(plan, stop_s + FREF_HALF_S / 2)
        (folder / "stimulus.txt").write_text(text)
    deck = folder / "model.sp"
    deck.write_text(model_deck(stop_s, fc_hz, fc_phase, pulses))
    vcd = folder / "outputs.vcd"
    vcd.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    log = folder / "model.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not vcd.exists() or re.search(r"^\s*Error|%Error|%Fatal", run.stdout + run.stderr, re.M):
        raise SystemExit(f"the model run failed, see {log}")
    try:
        return read_vcd(vcd.read_text())
    except ValueError as error:
        raise SystemExit(f"unread model output ({error}), see {vcd}") from None


class Converter:
    """The model converting one conversion at a time, as the production trim drives a tester. The FC
    phase steps a quarter period between conversions, as on the transistor benches."""

    fc_hz = 200e6
    phase_step = 0.25

    def __init__(self, folder, parameters):
        self.folder, self.parameters = folder, parameters
        self.codes = dict(pins.UNTRIMMED)
        self.conversions = []

    def set_trim(self, otrim, gtrim):
        otrim, gtrim = pins.check_codes(otrim, gtrim)
        self.codes = {"otrim": otrim, "gtrim": gtrim}

    def convert(self, vinp, vinm):
        phase = len(self.conversions) * self.phase_step % 1
        plan = [(vinp, vinm, self.codes["gtrim"], self.codes["otrim"])]
        result = convert(self.folder, self.parameters, plan, self.fc_hz, phase)[0]
        self.conversions.append(result)
        return result
