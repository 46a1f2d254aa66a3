"""Netlist lines that place the logic in a deck through d_cosim and Icarus."""

import os
from pathlib import Path

# ports in declaration order, most significant bit first, as d_cosim maps them
INPUTS = (["CKDIV", "RST_N", "CMP", "S45", "S135"]
          + [f"REG_ADDR{bit}" for bit in range(3, -1, -1)]
          + [f"REG_WDATA{bit}" for bit in range(7, -1, -1)]
          + ["REG_WE"])

OUTPUTS = ([f"DAC{bit}" for bit in range(6, -1, -1)]
           + [f"SB{bit}" for bit in range(16, -1, -1)]
           + [f"FB{bit}" for bit in range(8, -1, -1)]
           + [f"BT{bit}" for bit in range(3, 0, -1)]
           + [f"T{bit}" for bit in range(6, -1, -1)]
           + ["TMODE"]
           + [f"LS{bit}" for bit in range(2, -1, -1)]
           + [f"RS{bit}" for bit in range(2, -1, -1)]
           + ["DM"]
           + [f"HT{bit}" for bit in range(4, -1, -1)]
           + [f"DT{bit}" for bit in range(4, -1, -1)]
           + ["LDO_EN"]
           + [f"PI{bit}" for bit in range(6, -1, -1)]
           + [f"PA{bit}" for bit in range(3, -1, -1)]
           + [f"PAB{bit}" for bit in range(3, -1, -1)]
           + [f"PB{bit}" for bit in range(3, -1, -1)]
           + [f"PBB{bit}" for bit in range(3, -1, -1)]
           + [f"W{bit}" for bit in range(15, -1, -1)]
           + [f"WB{bit}" for bit in range(15, -1, -1)]
           + ["LOCK", "ERROR"]
           + [f"REG_RDATA{bit}" for bit in range(7, -1, -1)])

REGISTER_BUS = ([f"REG_ADDR{bit}" for bit in range(4)]
                + [f"REG_WDATA{bit}" for bit in range(8)]
                + ["REG_WE"])

EDGE = 20e-12


def _vector(names, width=8):
    rows = [" ".join(names[start:start + width]) for start in range(0, len(names), width)]
    return ["+ " + row for row in rows]


def register_sources(prefix, writes, span=10e-9):
    """Sources for the register bus, each write (time, address, data) held for span seconds."""
    level = {name: [] for name in REGISTER_BUS}
    last_end = None
    for time, address, data in sorted(writes):
        if not (0 <= address < 16 and 0 <= data < 256):
            raise ValueError(f"register write {address}, {data} does not fit the bus")
        if time <= 0 or span <= 2 * EDGE:
            raise ValueError("register writes need a start above 0 and a span above two edges")
        if last_end is not None and time < last_end:
            raise ValueError(f"register write at {time:g} s overlaps the one before")
        last_end = time + span
        bits = {f"REG_ADDR{bit}": (address >> bit) & 1 for bit in range(4)}
        bits.update({f"REG_WDATA{bit}": (data >> bit) & 1 for bit in range(8)})
        bits["REG_WE"] = 1
        for name, value in bits.items():
            level[name].append((time, time + span, value))

    lines = []
    for name in REGISTER_BUS:
        points = ["0 0"]
        for start, end, value in level[name]:
            if value:
                points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {{vdd}}",
                           f"{end - EDGE:.6g} {{vdd}}", f"{end:.6g} 0"]
        if len(points) == 1:
            lines.append(f"V{prefix}_{name.lower()} {name} 0 0")
        else:
            lines.append(f"V{prefix}_{name.lower()} {name} 0 PWL(" + " ".join(points) + ")")
    return lines


# the logic's outputs are held at their reset values until Icarus has taken its reset
POWER_ON = 40e-12
# with reset values, each output's edge comes from a fast bridge through this RC (7.3 ps, a 16 ps
# 10-90% edge like the 20 ps ramp of the plain bridge), whose capacitor starts at the reset value
EDGE_OHMS = 500
EDGE_FARADS = 14.6e-15


def logic_lines(vvp_path, prefix="logic", writes=None, base=None, reset_bits=None):
    """Bridges and the d_cosim instance of habqdll_logic; nodes carry the port names.

    The register bus is driven from sources of its own: held at 0 V, or carrying writes
    (time, address, data) when given. base is the folder in which ngspice runs the deck: the
    compiled logic is then named relative to it, because ngspice lowercases the model's arguments
    and an absolute path with a capital letter in it is not found.

    XSPICE starts every digital node at 0, and d_cosim posts Icarus's values only after the first
    time point, both with uic and after an operating point, so without reset_bits every output sits
    at 0 V for the first 20 to 40 ps: every DAC select closed, the regulator and the DAC disabled,
    which moved VREF and VREG by several mV for the whole run. reset_bits (build.reset_values, one bit
    an output in OUTPUTS order) ORs each output
    whose reset value is 1 with a power-on signal that falls at POWER_ON, and each output then leaves
    a fast bridge through an RC whose capacitor starts (.ic) at the output's reset value; the bridge
    reaches the held value within a fraction of a picosecond, so the analog side never sees the
    digital start. After POWER_ON the gate passes the logic's output unchanged, and the outputs that
    reset to 0 have no gate.
    """
    vvp_path = Path(vvp_path)
    if not vvp_path.exists():
        raise FileNotFoundError(f"no compiled logic at {vvp_path}")
    if base is not None:
        vvp_path = Path(os.path.relpath(vvp_path.resolve(), Path(base).resolve()))
    if str(vvp_path) != str(vvp_path).lower():
        raise ValueError(f"ngspice would lowercase the path of the compiled logic, {vvp_path}; "
                         "name it relative to the run folder")
    if reset_bits is not None and (len(reset_bits) != len(OUTPUTS) or set(reset_bits) - {"0", "1"}):
        raise ValueError(f"reset_bits needs {len(OUTPUTS)} bits of 0 and 1, one an output")
    digital_in = [f"{prefix}_{name.lower()}" for name in INPUTS]
    digital_out = [f"{prefix}_{name.lower()}" for name in OUTPUTS]
    held = [bit == "1" for bit in reset_bits] if reset_bits is not None else [False] * len(OUTPUTS)
    bridged = [f"{node}_h" if hold else node for node, hold in zip(digital_out, held)]
    core_in = [f"{prefix}_reset" if name == "RST_N" else node
               for name, node in zip(INPUTS, digital_in)]

    # Bridges and d_cosim default to 1 ns delays, so each is set here. noinit keeps the
    # operating point listing, whose node ERROR the run check would read as a failure, out of the log.
    lines = [".options noinit",
             f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
             " rise_delay=1p fall_delay=1p",
             f".model {prefix}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
             f" input_load=1e-15 t_rise={EDGE:g} t_fall={EDGE:g}",
             f'.model {prefix}_cosim d_cosim simulation="ivlng" sim_args=["{vvp_path}"] delay=1p',
             f".model {prefix}_or d_or rise_delay=1p fall_delay=1p input_load=1e-15",
             f"A{prefix}_in ["]
    lines += _vector(INPUTS + [f"{prefix}_start"])
    lines += ["+ ] ["]
    lines += _vector(digital_in + [f"{prefix}_start_d"])
    lines += [f"+ ] {prefix}_adc"]

    # Icarus takes the inputs of time 0 before its processes wait on them, so a reset held
    # low from the start is missed. A 20 ps pulse ORed into RST_N gives it a falling edge.
    lines += [f"V{prefix}_start {prefix}_start 0 PWL(0 {{vdd}} 10p {{vdd}} 30p 0)",
              f"A{prefix}_reset [{prefix}_rst_n {prefix}_start_d] {prefix}_reset {prefix}_or"]

    lines += [f"A{prefix}_core ["]
    lines += _vector(core_in)
    lines += ["+ ] ["]
    lines += _vector(digital_out)
    lines += [f"+ ] {prefix}_cosim"]
    if reset_bits is None:
        lines += [f"A{prefix}_out ["]
        lines += _vector(digital_out)
        lines += ["+ ] ["]
        lines += _vector(OUTPUTS)
        lines += [f"+ ] {prefix}_dac"]
    else:
        lines += [f".model {prefix}_hold d_or rise_delay=1e-15 fall_delay=1e-15 input_load=1e-15",
                  f".model {prefix}_por_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
                  " rise_delay=1e-15 fall_delay=1e-15",
                  f".model {prefix}_fast_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
                  " input_load=1e-15 t_rise=1e-13 t_fall=1e-13",
                  f"V{prefix}_power_on {prefix}_power_on 0 PWL(0 {{vdd}} {POWER_ON:.4g} {{vdd}} "
                  f"{POWER_ON + 1e-12:.4g} 0)",
                  f"A{prefix}_power_on [{prefix}_power_on] [{prefix}_power_on_d] {prefix}_por_adc"]
        lines += [f"A{prefix}_hold_{k} [{node} {prefix}_power_on_d] {out} {prefix}_hold"
                  for k, (node, out, hold) in enumerate(zip(digital_out, bridged, held)) if hold]
        driven = [f"{prefix}_{name.lower()}_a" for name in OUTPUTS]
        lines += [f"A{prefix}_out ["]
        lines += _vector(bridged)
        lines += ["+ ] ["]
        lines += _vector(driven)
        lines += [f"+ ] {prefix}_fast_dac"]
        for name, node in zip(OUTPUTS, driven):
            lines += [f"R{prefix}_{name.lower()} {node} {name} {EDGE_OHMS:g}",
                      f"C{prefix}_{name.lower()} {name} 0 {EDGE_FARADS:g}"]
        starts = [f"v({name})={{vdd}}" for name, hold in zip(OUTPUTS, held) if hold]
        starts += [f"v({name})=0" for name, hold in zip(OUTPUTS, held) if not hold]
        lines += [".ic " + " ".join(starts[start:start + 8]) for start in range(0, len(starts), 8)]
    lines += register_sources(prefix, writes or [])
    return lines
