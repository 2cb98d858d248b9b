"""ngspice runs that give the placement model its parameters."""

import os
import pathlib
import re
import subprocess

import numpy as np

from emeladder import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNIT_COPIES = 256
BRANCH_RESISTOR_COPIES = 128
LADDER_RESISTOR_COPIES = 128
OPAMP_COPIES = 40
# a static trim current is read through the sensor path's bandwidth; 1 MHz is printed too
NOISE_BAND = (1.0, 1e4)
WIDE_BAND = (1.0, 1e6)
CORE_PORTS = "VDD VDDD 0 IREF IOUT T1 T2 T3 T4 T5 T6 T7 B0 B1 B2 B3 B4 B5 B6 VDDD"


OPAMP_PARAMETERS = ("delvto", "factuo", "l", "w")
# central-difference steps of the sensitivity run, absolute for delvto and relative otherwise
OPAMP_STEPS = {"delvto": 1e-3, "factuo": 1e-2, "l": 1e-2, "w": 1e-2}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed less than expected."""


def spice_number(text):
    """A SPICE value such as 480u or 1e-6, refusing anything else."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise SimulationError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def environment():
    """What signoff gives a command bench, refusing a run without it."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def seed(settings):
    """The sample's seed, which a bench that draws mismatch can't run without."""
    text = settings.get("SIGNOFF_SEED", "").strip()
    if not text:
        raise SimulationError("SIGNOFF_SEED is unset, so the run has no sample to draw")
    try:
        return int(text)
    except ValueError as error:
        raise SimulationError(f"SIGNOFF_SEED {text!r} is not a whole number") from error


def write_spiceinit(folder):
    """Give ngspice the kit's compiled models and one thread in the run folder."""
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    """Run one deck in the folder and return its value lines and printed probes, by name."""
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"characterise: running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()}")
    values = {}
    drawn, pending = None, set()
    for line in result.stdout.splitlines():
        words = line.split()

        # a show block after "drawn TAG" gives one device's drawn values
        if words and words[0] == "drawn":
            if pending:
                raise SimulationError(f"{name}: {drawn} printed no {', '.join(sorted(pending))}")
            if len(words) != 2:
                raise SimulationError(f"{name}: unparsed line {line!r}")
            drawn, pending = words[1], set(OPAMP_PARAMETERS)
            continue
        if pending and len(words) == 2 and words[0] in pending:
            try:
                values[f"{drawn}.{words[0]}"] = float(words[1])
            except ValueError as error:
                raise SimulationError(f"{name}: unparsed line {line!r}") from error
            pending.discard(words[0])
            continue

        if len(words) == 3 and words[0].startswith("@") and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
            except ValueError as error:
                raise SimulationError(f"{name}: unparsed line {line!r}") from error
        elif words and words[0] == "value":
            try:
                name_word, number = words[1:]
                values[name_word] = float(number)
            except ValueError as error:
                raise SimulationError(f"{name}: unparsed line {line!r}") from error
    if pending:
        raise SimulationError(f"{name}: {drawn} printed no {', '.join(sorted(pending))}")
    if "done" not in values:
        raise SimulationError(f"{name}: the run stopped before its end, see {name}.log")
    return values


def subcircuit_lines(netlist, name):
    """Device lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside = [], False
    text = pathlib.Path(netlist).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside and not words[0].startswith("*"):
            lines.append(words)
    raise SimulationError(f"no subcircuit {name} in {netlist}")


def parameters_of(words):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}


def array_devices(netlist):
    """The working unit sinks and branch resistors of msb_array, by branch."""
    units, resistors = [], []
    for words in subcircuit_lines(netlist, "msb_array"):
        nodes = [word for word in words[1:] if "=" not in word]
        kind = nodes[-1] if nodes else ""
        if kind == "sg13_hv_nmos" and nodes[1] == "VBN":
            match = re.fullmatch(r"s([1-8])", nodes[2])
            if not match:
                raise SimulationError(f"unit {words[0]} has its source on {nodes[2]}")
            units.append((words[0], int(match.group(1)), parameters_of(words)))
        elif kind == "rppd" and nodes[0] != "VSS":
            match = re.fullmatch(r"s([1-8])", nodes[0])
            if not match:
                raise SimulationError(f"resistor {words[0]} ends on {nodes[0]}")
            resistors.append((words[0], int(match.group(1)), parameters_of(words)))
    counts = [sum(1 for unit in units if unit[1] == branch) for branch in range(1, 9)]
    if counts != [model.UNITS_PER_BRANCH] * model.BRANCHES:
        raise SimulationError(f"msb_array units per branch are {counts}")
    counts = [sum(1 for resistor in resistors if resistor[1] == branch) for branch in range(1, 9)]
    if counts != [model.RESISTORS_PER_BRANCH] * model.BRANCHES:
        raise SimulationError(f"msb_array resistors per branch are {counts}")
    return units, resistors


def nominal_array_lines(netlist):
    """msb_array as msb_array_nominal, every MOS and resistor with its mismatch off."""
    lines = [".subckt msb_array_nominal VSS VBN VBC T1 T2 T3 T4 T5 T6 T7 LF"]
    for words in subcircuit_lines(netlist, "msb_array"):
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] in ("sg13_hv_nmos", "rppd"):
            words = words + ["mm_ok=0"]
        lines.append(" ".join(words))
    return lines + [".ends msb_array_nominal"]


def opamp_devices(netlist):
    """The op-amp's MOS devices as (name, model, value of each parameter with nothing drawn)."""
    devices = []
    for words in subcircuit_lines(netlist, "opamp"):
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or nodes[-1] not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        parameters = parameters_of(words)
        centre = {"delvto": 0.0, "factuo": 1.0,
                  "l": spice_number(parameters["l"]), "w": spice_number(parameters["w"])}
        devices.append((words[0], nodes[-1], centre))
    if not devices:
        raise SimulationError(f"no MOS devices in the opamp of {netlist}")
    return devices


def drawn_lines(path, devices, tag):
    """Show each device's drawn values under the tag, because @ probes can't name XMT[3]."""
    lines = []
    for index, (name, kind, _) in enumerate(devices):
        lines += [f"echo drawn {tag}.{index}",
                  f"show n.{path}.{name.lower()}.n{kind} : {' '.join(OPAMP_PARAMETERS)}"]
    return lines


def drawn_values(values, devices, tag):
    """The drawn values that drawn_lines printed, keyed by device and parameter."""
    try:
        return {(name, parameter): values[f"{tag}.{index}.{parameter}"]
                for index, (name, _, _) in enumerate(devices) for parameter in OPAMP_PARAMETERS}
    except KeyError as error:
        raise SimulationError(f"the run printed no drawn value {error.args[0]}") from error


def geometry(parameters, keys):
    return " ".join(f"{key}={parameters[key]}" for key in keys if key in parameters)


def ladder_geometry(netlist):
    for words in subcircuit_lines(netlist, "rr_ladder"):
        if words[0].upper() == "XRLA0":
            return geometry(parameters_of(words), ["w", "l", "m", "b"])
    raise SimulationError("rr_ladder has no XRLA0")


def bias_lines(title, header, netlist):
    """Title, the corner's models, the cells, the supplies and the bias from IREF."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/fixtures.spice",
        "Vvdd VDD 0 {vdd}",
        "Vvddd VDDD 0 {vddd}",
        "Xiref IREF 0 iref_source",
        "Xbias VDD 0 IREF VBN VBC VBP XR VCS 0 VDD bias_mirror",
    ]


def cells_deck(header, netlist):
    """Bias, one array held as in the core, and many copies of each matched device."""
    units, resistors = array_devices(netlist)
    unit = geometry(units[0][2], ["w", "l", "ng"])
    resistor = geometry(resistors[0][2], ["w", "l", "b"])
    ladder = ladder_geometry(netlist)
    lines = bias_lines("emeladder model: unit sink, resistors, op-amp and ladder switches", header, netlist) + [
        "",
        "* one array with nothing drawn, thermometer branches at 1.0 V and the feed at the reference unit drain",
        *nominal_array_lines(netlist),
        "Exr xr_copy 0 XR 0 1",
        "Vfeed LF xr_copy 0",
        "Vbranches OB 0 1.0",
        "Xarray 0 VBN VBC OB OB OB OB OB OB OB LF msb_array_nominal",
        "",
        "* unit sinks at the array's unit drain and source voltages",
        "Vunit_drain UD 0 0.43",
        "Vunit_source US 0 0.19",
        f"Xnominal UD VBN US 0 sg13_hv_nmos {unit} mm_ok=0",
    ]
    lines += [f"Xu{index} UD VBN US 0 sg13_hv_nmos {unit}" for index in range(UNIT_COPIES)]
    lines += ["", "* branch resistors from the branch source to ground", "Vbranch_source BS 0 0.19"]
    lines += [f"Xr{index} BS 0 0 rppd {resistor}" for index in range(BRANCH_RESISTOR_COPIES)]
    lines += ["", "* ladder resistors a leg's drop above the dump bus level",
              "Eladder_low LL 0 XR 0 1", "Vladder_drop LH LL 0.05"]
    lines += [f"Xl{index} LH LL 0 rppd {ladder}" for index in range(LADDER_RESISTOR_COPIES)]
    lines += ["", "* one op-amp as a follower at the dump bus level, whose nets seed the op-amp run",
              "Ecm_low CML 0 XR 0 1", "Vcm CM CML 0.1", "Xpilot VDD 0 VBP CM PILOT PILOT opamp"]
    lines += [
        "",
        "* two ladders with their leg switches, every leg on in one and off in the other,",
        "* NODE and DUMPBUS held at the dump bus level",
        "Vlegs_on legs_on 0 {vddd}",
        "Enode NODE 0 CM 0 1",
        "Edump DUMPB 0 CM 0 1",
    ]
    # each ladder sinks a copy of the array's feed current
    for state, legs in (("on", "legs_on"), ("off", "0")):
        lines += [f"Ffeed_{state} TOP_{state} 0 Vfeed -1",
                  f"Xladder_{state} VDD 0 TOP_{state} " + " ".join(f"L{bit}_{state}" for bit in range(model.LADDER_BITS))
                  + " DUMPB rr_ladder"]
        lines += [f"Xleg{bit}_{state} VDD VDDD 0 {legs} L{bit}_{state} NODE DUMPB 0 VDD 0 steer_leg"
                  for bit in range(model.LADDER_BITS)]

    control = [
        ".option method=gear reltol=1e-4",
        ".control",
        "op",
        "alter vunit_drain dc = v(xarray.x1)",
        "alter vunit_source dc = v(xarray.s1)",
        "alter vbranch_source dc = v(xarray.s1)",
        "op",
        "echo value unit_drain_v $&v(xarray.x1)",
        "let a = -i(vbranches) / 7",
        "echo value branch_current_a $&a",
        "let a = -i(vfeed)",
        "echo value feed_current_a $&a",
        "echo value unit_source_v $&v(xarray.s1)",
        "let ratio = @n.xnominal.nsg13_hv_nmos[gm] / @n.xnominal.nsg13_hv_nmos[ids]",
        "echo value gm_over_id $&ratio",

        # a rising source lowers Vgs, Vbs and Vds together, so the degeneration's loop gain takes gm + gmb + gds
        "let ratio = (@n.xnominal.nsg13_hv_nmos[gm] + @n.xnominal.nsg13_hv_nmos[gmb] + @n.xnominal.nsg13_hv_nmos[gds])"
        " / @n.xnominal.nsg13_hv_nmos[ids]",
        "echo value source_gm_over_id $&ratio",
        "let a = @n.xnominal.nsg13_hv_nmos[ids]",
        "echo value nominal_unit_a $&a",
    ]

    # echo takes a vector, not an expression, so each value goes through let
    for index in range(UNIT_COPIES):
        control += [f"let a = @n.xu{index}.nsg13_hv_nmos[ids]",
                    f"let d = @n.xu{index}.nsg13_hv_nmos[delvto]",
                    f"let f = @n.xu{index}.nsg13_hv_nmos[factuo]",
                    f"echo value unit_current_{index} $&a",
                    f"echo value unit_delvto_{index} $&d",
                    f"echo value unit_factuo_{index} $&f"]
    for index in range(BRANCH_RESISTOR_COPIES):
        control += [f"let r = @n.xr{index}.nr1[r_dc]", f"echo value branch_resistor_{index} $&r"]
    for index in range(LADDER_RESISTOR_COPIES):
        control += [f"let r = @n.xl{index}.nr1[r_dc]", f"echo value ladder_resistor_{index} $&r"]
    control += [f"echo value pilot_{net} $&v(xpilot.{net})" for net in OPAMP_NETS]
    control += ["echo value pilot_out $&v(pilot)", "echo value common_mode $&v(cm)"]
    control += ladder_switch_lines("on") + ladder_switch_lines("off")
    control += ["echo value done 1", ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


OPAMP_NETS = ["tail", "d1", "out1", "cz"]


def follower_lines(name, pilot):
    """One op-amp as a follower at the dump bus level, started from the pilot's nets.

    A follower started from zero needs gmin stepping, which costs some 20 s an
    operating point for forty of them, so each gets the pilot's voltages as nodesets.
    """
    output = name.lower().removeprefix("x")
    return [f"{name} VDD 0 VBP CM {output} {output} opamp",
            f".nodeset v({output})={pilot['out']:.6g} "
            + " ".join(f"v({name.lower()}.{net})={pilot[net]:.6g}" for net in OPAMP_NETS)]


def opamp_deck(header, netlist, pilot):
    """Forty followers, each with its own draw, and every device's drawn values."""
    lines = bias_lines("emeladder model: op-amp offsets", header, netlist) + [
        "Ecm_low CML 0 XR 0 1",
        "Vcm CM CML 0.1",
    ]
    devices = opamp_devices(netlist)
    for index in range(OPAMP_COPIES):
        lines += follower_lines(f"Xo{index}", pilot)
    lines += [".option method=gear reltol=1e-4", ".control", "op"]
    for index in range(OPAMP_COPIES):
        lines += [f"let o = v(o{index}) - v(cm)", f"echo value opamp_offset_{index} $&o"]
        lines += drawn_lines(f"xo{index}", devices, f"follower{index}")
    lines += ["echo value done 1", ".endc", ".end", ""]
    return "\n".join(lines)


def sensitivity_deck(header, netlist, pilot):
    """One follower with nothing drawn, then each drawn value of each device stepped both ways."""
    devices = opamp_devices(netlist)
    lines = bias_lines("emeladder model: op-amp offset sensitivities", header, netlist) + [
        "Ecm_low CML 0 XR 0 1",
        "Vcm CM CML 0.1",
        *follower_lines("Xs", pilot),
        "",
        "* reltol=1e-4 scatters the offset by some 10 uV from one solution to the next, as much as",
        "* the smaller steps move it",
        ".option method=gear reltol=1e-6",
        ".control",
        "op",
    ]

    def alter(name, kind, parameter, value):
        return f"alter n.xs.{name.lower()}.n{kind} {parameter} = {value:.9g}"

    # every device back to its undrawn values
    lines += [alter(name, kind, parameter, centre[parameter])
              for name, kind, centre in devices for parameter in OPAMP_PARAMETERS]
    lines += ["op", "let o = v(s) - v(cm)", "echo value offset_nominal $&o"]

    # each drawn value stepped up and down alone
    for index, (name, kind, centre) in enumerate(devices):
        for parameter in OPAMP_PARAMETERS:
            step = opamp_step(parameter, centre)
            for direction, sign in (("up", 1), ("down", -1)):
                lines += [alter(name, kind, parameter, centre[parameter] + sign * step), "op",
                          "let o = v(s) - v(cm)", f"echo value offset_{index}_{parameter}_{direction} $&o"]
            lines.append(alter(name, kind, parameter, centre[parameter]))
    lines += ["echo value done 1", ".endc", ".end", ""]
    return "\n".join(lines)


def opamp_step(parameter, centre):
    step = OPAMP_STEPS[parameter]
    return step if parameter == "delvto" else step * centre[parameter]


def offset_model_from(values, devices):
    """The op-amp's offset with nothing drawn and its slope in each drawn value."""
    centre, slope = {}, {}
    try:
        for index, (name, _, device_centre) in enumerate(devices):
            for parameter in OPAMP_PARAMETERS:
                step = opamp_step(parameter, device_centre)
                rise = values[f"offset_{index}_{parameter}_up"] - values[f"offset_{index}_{parameter}_down"]
                centre[name, parameter] = device_centre[parameter]
                slope[name, parameter] = rise / (2 * step)
        return model.OffsetModel(nominal=values["offset_nominal"], centre=centre, slope=slope)
    except KeyError as error:
        raise SimulationError(f"sensitivities: missing value {error.args[0]}") from error


def ladder_switch_lines(state):
    """Each switch's resistance as its drop over the current of the resistor in series."""
    lines = []
    ladder = f"xladder_{state}"
    for bit in range(model.LADDER_BITS):
        target = "node" if state == "on" else "dumpb"
        lines += [f"let i = abs(@n.{ladder}.xrlb{bit}.nr1[ibody])",
                  f"let r = (v({target}) - v(l{bit}_{state})) / i",
                  f"echo value leg_switch_{state}_{bit} $&r"]
    if state == "on":
        for bit in range(model.LADDER_BITS - 1):
            lines += [f"let i = abs(@n.{ladder}.xrs{bit}.nr1[ibody])",
                      f"let r = (v({ladder}.n{bit}) - v({ladder}.a{bit})) / i",
                      f"echo value arm_switch_{bit} $&r"]
        lines += [f"let i = abs(@n.{ladder}.xrt1.nr1[ibody])",
                  f"let r = (v(dumpb) - v({ladder}.td)) / i",
                  "echo value termination_switch $&r"]
    return lines


def series(values, prefix, count):
    try:
        return np.array([values[f"{prefix}_{index}"] for index in range(count)])
    except KeyError as error:
        raise SimulationError(f"missing value {error.args[0]}") from error


def relative_sigma(samples):
    return float(np.std(samples, ddof=1) / np.mean(samples))


def unit_fit(values):
    """Unit current against its drawn threshold shift and mobility factor, by least squares."""
    current = series(values, "unit_current", UNIT_COPIES)
    delvto = series(values, "unit_delvto", UNIT_COPIES)
    factuo = series(values, "unit_factuo", UNIT_COPIES)
    error = current / current.mean() - 1
    basis = np.column_stack([np.ones_like(delvto), delvto, factuo - 1])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return float(np.std(error, ddof=1)), float(coefficients[1]), float(coefficients[2])


def parameters_from(values, noise_current=0.0, offsets=None):
    """The model's parameters from one cells run, the op-amp runs and one noise run.

    The offset's mean is that of the op-amp with nothing drawn, and its spread that
    of the forty followers. Either is zero where its run was left out.
    """
    unit_sigma, _, _ = unit_fit(values)
    ladder = series(values, "ladder_resistor", LADDER_RESISTOR_COPIES)
    spread = 0.0
    if "opamp_offset_0" in values:
        spread = float(np.std(series(values, "opamp_offset", OPAMP_COPIES), ddof=1))
    legs_on = series(values, "leg_switch_on", model.LADDER_BITS)
    legs_off = series(values, "leg_switch_off", model.LADDER_BITS)
    arms = series(values, "arm_switch", model.LADDER_BITS - 1)
    source = values["unit_source_v"]
    return model.Parameters(
        branch_current=values["branch_current_a"],
        feed_current=values["feed_current_a"],
        degeneration=values["source_gm_over_id"] * source,
        unit_sigma=unit_sigma,
        branch_resistor_sigma=relative_sigma(series(values, "branch_resistor", BRANCH_RESISTOR_COPIES)),
        ladder_resistance=float(ladder.mean()),
        ladder_resistor_sigma=relative_sigma(ladder),
        leg_switch=float(legs_on.mean()),
        dump_switch=float(legs_off.mean()),
        arm_switch=float(arms.mean()),
        termination_switch=values["termination_switch"],
        offset_mean=offsets.nominal if offsets else 0.0,
        offset_sigma=spread,
        noise_current=noise_current,
    )


def core_lines(header, netlist, pin=0.8, nodesets=ROOT / "build" / "bench" / "core_nodesets.spice"):
    """The analog core with its bench fixtures, its switch lines and its nodesets."""
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/fixtures.spice",
        f".include {ROOT}/benches/code_inputs.spice",
        f".include {ROOT}/spice/emeladder_core.spice",
        "Vvdd VDD 0 {vdd}",
        "Vvddd VDDD 0 {vddd}",
        "Xiref IREF 0 iref_source",
        f".param pin={pin} drive={pin}",
        "Vload load_drive 0 {drive}",
        f"Xdut {CORE_PORTS} emeladder_core",
        f".include {nodesets}",
    ]


LATCHES = ([(f"xsteer{line}", f"T{line}") for line in range(1, 8)]
           + [(f"xleg{bit}", f"B{bit}") for bit in range(model.LADDER_BITS)])


def latch_check_lines(name):
    """Count the latches that do not hold their switch line, as value NAME."""
    lines = ["let wrong = 0"]
    lines += [f"let wrong = wrong + ((v(xdut.xloop.{cell}.gon) gt v(VDD) / 2) ne (v({line}) gt v(VDDD) / 2))"
              for cell, line in LATCHES]
    return lines + [f"echo value {name} $&wrong"]


def set_code_lines(code):
    """Switch lines and latch nodesets of one code, applied by reset."""
    lines = []
    for line in range(1, 8):
        lines.append(f"alterparam t{line}={int(code // model.LADDER_CODES >= line)}")
    for bit in range(model.LADDER_BITS):
        lines.append(f"alterparam b{bit}={(code >> bit) & 1}")
    return lines


def noise_deck(header, netlist):
    """Output current noise at full scale: every branch into a held pin, the ladder into a held NODE.

    The op-amp, M_rc and the keep-alive pair are left out, so that the run solves
    like the cells run whatever state a planted fault leaves the loop in.
    """
    lines = bias_lines("emeladder model: output current noise at full scale", header, netlist) + [
        "Ecm_low CML 0 XR 0 1",
        "Vcm CM CML 0.1",
        "Edump DUMPB 0 CM 0 1",
        "",
        "* thermometer branches into the pin at 0.8 V",
        "Vpin PIN 0 0.8 ac 1",
        "Vsense_thermometer PIN BRANCHES 0",
        "Xarray 0 VBN VBC BRANCHES BRANCHES BRANCHES BRANCHES BRANCHES BRANCHES BRANCHES LF msb_array",
        "",
        "* ladder at code 127, every leg on to NODE held at the dump bus level",
        "Vlegs LEGS 0 {vddd}",
        "Enode NODE_HELD 0 CM 0 1",
        "Vsense_ladder NODE_HELD NODE 0",
        "Xladder VDD 0 LF " + " ".join(f"L{bit}" for bit in range(model.LADDER_BITS)) + " DUMPB rr_ladder",
    ]
    lines += [f"Xleg{bit} VDD VDDD 0 LEGS L{bit} NODE DUMPB 0 VDD 0 steer_leg" for bit in range(model.LADDER_BITS)]
    lines += [
        "",
        "* both sense currents as one voltage, 1 V per A",
        "Hthermometer SUM 0 Vsense_thermometer 1",
        "Hladder OUT SUM Vsense_ladder 1",
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "op",
        "let full_scale = i(vsense_thermometer) + i(vsense_ladder)",
        "echo value full_scale_a $&full_scale",
        f"noise v(OUT) vpin dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "let current_noise = onoise_total",
        "echo value noise_current_a $&current_noise",
        f"noise v(OUT) vpin dec 20 {WIDE_BAND[0]:g} {WIDE_BAND[1]:g}",
        "let current_noise = onoise_total",
        "echo value wide_noise_current_a $&current_noise",
        "echo value done 1",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_offset_model(values, devices, offsets):
    """Print the offset model's error on the forty followers that it was not fitted to."""
    simulated = series(values, "opamp_offset", OPAMP_COPIES)
    predicted = np.array([offsets.offset(drawn_values(values, devices, f"follower{index}"))
                          for index in range(OPAMP_COPIES)])
    error = predicted - simulated
    print(f"characterise: offset model on {OPAMP_COPIES} followers, error rms "
          f"{1e6 * np.sqrt(np.mean(error ** 2)):.2f} uV, worst {1e6 * np.abs(error).max():.2f} uV, "
          f"against a follower sigma of {1e6 * np.std(simulated, ddof=1):.1f} uV", flush=True)
    return error


def characterise(folder, header, netlist, with_noise=True, offsets="spread"):
    """Run the cells, op-amp and noise decks in a folder.

    offsets is "spread" for the sensitivity run and the forty followers, "model"
    for the sensitivity run alone, or None for neither. Returns the model's
    parameters, every printed value and the offset model (None without it).
    """
    if offsets not in ("spread", "model", None):
        raise ValueError(f"unknown offsets {offsets!r}")
    write_spiceinit(folder)
    values = run_ngspice(folder, "cells", cells_deck(header, netlist))
    print(f"characterise: branch {values['branch_current_a'] * 1e6:.5f} uA, "
          f"feed {values['feed_current_a'] * 1e6:.5f} uA with nothing drawn", flush=True)

    # op-amp offset from its drawn values, and the spread of forty followers
    offset_model = None
    if offsets:
        pilot = {net: values[f"pilot_{net}"] for net in OPAMP_NETS + ["out"]}
        devices = opamp_devices(netlist)
        values |= run_ngspice(folder, "sensitivity", sensitivity_deck(header, netlist, pilot))
        offset_model = offset_model_from(values, devices)
        print(f"characterise: op-amp offset {offset_model.nominal * 1e6:.2f} uV with nothing drawn, "
              + ", ".join(f"{name} {parameter} {slope:.4g}" for (name, parameter), slope in offset_model.slope.items()
                          if parameter == "delvto"), flush=True)
    if offsets == "spread":
        values |= run_ngspice(folder, "opamps", opamp_deck(header, netlist, pilot))
        check_offset_model(values, devices, offset_model)

    noise = 0.0
    if with_noise:
        result = run_ngspice(folder, "noise", noise_deck(header, netlist))
        print(f"characterise: {result['full_scale_a'] * 1e6:.2f} uA at full scale in the noise run, "
              f"{result['wide_noise_current_a'] * 1e9:.3g} nA rms over {WIDE_BAND[0]:g} Hz to {WIDE_BAND[1]:g} Hz",
              flush=True)
        noise = result["noise_current_a"]
        if not np.isfinite(noise) or noise < 0:
            raise SimulationError(f"noise: output current noise {noise} is not a positive number")
    return parameters_from(values, noise, offset_model), values, offset_model
