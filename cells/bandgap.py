"""Types out cells/bandgap.spice from the sizes below: the npn units, resistor units and repeated
mirror units are too many lines to write by hand."""

from pathlib import Path

# npn13G2 units of Q1 and Q2 (1:8)
Q1_UNITS = 25
Q2_UNITS = 200

# Self-heating off: a unit dissipates under 0.1 uW, about 1 mK through the kit's thermal resistance, and the
# model's thermal node turns to NaN in some operating-point iterations.
NPN = "npn13G2 Nx=1 selft=0"

# rppd units of one size, in series. The matched resistor array places units in point-symmetric pairs, so every
# count is even. Two 3.865 um units with their heads equal one 8 um unit, which keeps the branch currents of the
# first sizing.
RESISTOR_UNIT = "w=1u l=3.865u"
R1_UNITS = 48
R2_UNITS = 402
R3_UNITS = 232

# sg13_lv devices: (model, w, l, ng)
SOURCE_CASCODE = ("sg13_lv_pmos", "20u", "2u", 2)   # one over each of M1, M2 and M3, gates on VC
CASCODE_SINK = ("sg13_lv_nmos", "1u", "8u", 1)      # its current, from the A1 bias
BIAS = ("sg13_lv_pmos", "8u", "10u", 1)             # M4, A1's bias current
INPUT_CASCODE = ("sg13_lv_nmos", "80u", "1u", 8)    # same gate as the pair: a self-cascode
TAIL = ("sg13_lv_nmos", "4u", "4u", 1)              # A1 tail and its diode
SENSE_UNITS = 9                                     # Qs, npn13G2 units
SENSE_LOAD = ("sg13_lv_pmos", "0.5u", "2u", 1)      # diode on Qs's collector
SENSE_COPY = ("sg13_lv_pmos", "8u", "2u", 1)        # its copy into S
# Gate on CS, the rest on VDD. While the supply ramps, it carries the current that charges the wiring on CS,
# which the diode would otherwise conduct and its copy multiply into S, holding S up and the kick off.
SENSE_HOLD = ("sg13_lv_pmos", "10u", "10u", 1)
INVERTER_P = ("sg13_lv_pmos", "0.5u", "1u", 1)
INVERTER_N = ("sg13_lv_nmos", "0.5u", "1u", 1)
KICK = ("sg13_lv_nmos", "0.3u", "5u", 1)            # pulls PBIAS down while SB is high, KICK_STACK in series
KICK_STACK = 2                                      # stacked and long, so that it leaks little when hot
# While SB is high, the diode CLAMP hangs on PBIAS and takes part of the kick's current, so that PBIAS stops
# near the sources' working bias instead of running past it while the supply still rises. Once SB falls the
# switch opens and the reset ties CL to VDD, so the diode's gate neither leaks into PBIAS nor floats.
CLAMP = ("sg13_lv_pmos", "10u", "4u", 1)
CLAMP_SWITCH = ("sg13_lv_nmos", "0.5u", "1u", 1)
CLAMP_RESET = ("sg13_lv_pmos", "0.5u", "1u", 1)
# Ties A1's load gate N1 to PBIAS while SB is high, so that A1's mirror starts balanced at the release
# instead of slewing down from near VDD.
EQUALIZER = ("sg13_lv_nmos", "0.5u", "1u", 1)
CASCODE_KICK = ("sg13_lv_nmos", "0.5u", "2u", 1)    # pulls VC down while SB is high, so the cascodes conduct early

# The kit's PCell draws a MOS finger at most 10 um wide and 10 um long. A longer device is drawn as one PCell
# with its inner source/drain strips left open, which puts its fingers in series. LVS merges parallel devices
# but never series ones, so the schematic carries every finger of such a chain.
# Chained devices: (finger, chains in parallel, fingers in series in each chain)
MIRROR_UNIT = (("sg13_lv_pmos", "10u", "10u", 1), 2, 2)     # 20u/20u, M1, M2 and M3 are MIRROR_UNITS of these each
MIRROR_UNITS = 2
CASCODE_BIAS = (("sg13_lv_pmos", "1u", "10u", 1), 1, 4)     # 1u/40u diode from VDD to VC
INPUT = (("sg13_lv_nmos", "6u", "10u", 1), 2, 6)            # 12u/60u, A1 input pair
LOAD = (("sg13_lv_pmos", "8u", "10u", 1), 1, 2)             # 8u/20u, A1 load mirror
PULL_DOWN = (("sg13_lv_nmos", "0.15u", "10u", 1), 1, 5)     # 0.15u/50u, always on, holds S low without Qs

def mos(name, drain, gate, source, body, device):
    model, w, l, ng = device
    return f"{name} {drain} {gate} {source} {body} {model} w={w} l={l} ng={ng}"


def chains(name, drain, gate, source, body, device):
    """Parallel chains of fingers in series from drain to source. Chain c of XNAME holds XNAME_ca, XNAME_cb, ...
    from the drain end, joined by the inner nodes name_c_1, name_c_2, ..."""
    finger, parallel, series = device
    lines = []
    for c in range(1, parallel + 1):
        nodes = [drain] + [f"{name[1:].lower()}_{c}_{k}" for k in range(1, series)] + [source]
        lines += [mos(f"{name}_{c}{chr(ord('a') + k)}", nodes[k], gate, nodes[k + 1], body, finger)
                  for k in range(series)]
    return lines


def resistor(name, first, last, units):
    """Units in series from first to last. A fraction of a unit at the end is made of parallel units: a half
    is two in parallel and a quarter is four in parallel."""
    whole = int(units)
    parts = {0: [], 0.25: [4], 0.5: [2], 0.75: [2, 4]}.get(units - whole)
    if parts is None or whole < 1:
        raise ValueError(f"{name}: units must be a whole number or end in .25, .5 or .75, not {units}")
    nodes = [first] + [f"{name.lower()}_{k}" for k in range(1, whole + len(parts))] + [last]
    lines = [f"X{name}_{k + 1} {nodes[k]} {nodes[k + 1]} VSS rppd {RESISTOR_UNIT}" for k in range(whole)]
    for step, count in enumerate(parts):
        k = whole + step
        lines += [f"X{name}_{k + 1}{chr(ord('a') + side)} {nodes[k]} {nodes[k + 1]} VSS rppd {RESISTOR_UNIT}"
                  for side in range(count)]
    return lines


def netlist():
    lines = ["* bandgap: Banba core with Q1 and Q2 at a 1:8 emitter ratio in npn13G2 units, rppd unit resistors, cascoded PMOS",
             "* M1, M2, M3, op-amp A1 with an NMOS input pair, and a start-up that releases once Q1 conducts",
             "* generated by cells/bandgap.py; edit that script, not this file",
             ".subckt bandgap VDD VSS VBG PBIAS",
             "* core sources"]
    for name, drain in (("M1", "A"), ("M2", "B"), ("M3", "VBG")):
        for k in range(MIRROR_UNITS):
            lines += chains(f"X{name}_{k + 1}", f"D{name}", "PBIAS", "VDD", "VDD", MIRROR_UNIT)
        lines.append(mos(f"X{name}C", drain, "VC", f"D{name}", "VDD", SOURCE_CASCODE))
    lines += chains("XMKB", "VC", "VC", "VDD", "VDD", CASCODE_BIAS)
    lines.append(mos("XMKS", "VC", "NB", "VSS", "VSS", CASCODE_SINK))

    lines.append("* Q1 at A, Q2 under R1")
    lines += [f"XQ1_{k + 1} A A VSS VSS {NPN}" for k in range(Q1_UNITS)]
    lines += [f"XQ2_{k + 1} QB QB VSS VSS {NPN}" for k in range(Q2_UNITS)]

    lines.append("* resistors")
    lines += resistor("R1", "B", "QB", R1_UNITS)
    lines += resistor("R2A", "A", "VSS", R2_UNITS)
    lines += resistor("R2B", "B", "VSS", R2_UNITS)
    lines += resistor("R3", "VBG", "VSS", R3_UNITS)

    lines.append("* A1: B on the load's diode side, A on the output side, so PBIAS rises with B - A")
    lines += chains("XMA1", "D1", "B", "TAIL", "VSS", INPUT)
    lines.append(mos("XMA1C", "N1", "B", "D1", "VSS", INPUT_CASCODE))
    lines += chains("XMA2", "D2", "A", "TAIL", "VSS", INPUT)
    lines.append(mos("XMA2C", "PBIAS", "A", "D2", "VSS", INPUT_CASCODE))
    lines += chains("XML1", "N1", "N1", "VDD", "VDD", LOAD)
    lines += chains("XML2", "PBIAS", "N1", "VDD", "VDD", LOAD)
    lines += [mos("XMT_1", "TAIL", "NB", "VSS", "VSS", TAIL),
              mos("XM4", "NB", "PBIAS", "VDD", "VDD", BIAS),
              mos("XMB", "NB", "NB", "VSS", "VSS", TAIL)]

    lines.append("* start-up: S stays low until Qs, a copy of Q1's units, carries current")
    lines += [f"XQS_{k + 1} CS A VSS VSS {NPN}" for k in range(SENSE_UNITS)]
    lines += [mos("XMS1", "CS", "CS", "VDD", "VDD", SENSE_LOAD),
              mos("XMS2", "S", "CS", "VDD", "VDD", SENSE_COPY),
              mos("XMSC", "VDD", "CS", "VDD", "VDD", SENSE_HOLD)]
    lines += chains("XMS3", "S", "VDD", "VSS", "VSS", PULL_DOWN)
    lines += [mos("XMS4", "SB", "S", "VDD", "VDD", INVERTER_P),
              mos("XMS5", "SB", "S", "VSS", "VSS", INVERTER_N)]
    kick = ["PBIAS"] + [f"kick_{k}" for k in range(1, KICK_STACK)] + ["VSS"]
    lines += [mos(f"XMS6_{k + 1}", kick[k], "SB", kick[k + 1], "VSS", KICK) for k in range(KICK_STACK)]
    lines.append(mos("XMS7", "VC", "SB", "VSS", "VSS", CASCODE_KICK))
    lines += [mos("XMS8", "CL", "CL", "VDD", "VDD", CLAMP),
              mos("XMS9", "CL", "SB", "PBIAS", "VSS", CLAMP_SWITCH),
              mos("XMS10", "N1", "SB", "PBIAS", "VSS", EQUALIZER),
              mos("XMS11", "CL", "SB", "VDD", "VDD", CLAMP_RESET)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (Path(__file__).resolve().parent / "bandgap.spice").write_text(netlist())
