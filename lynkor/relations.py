# ----------------------------------------------------------------------------
# relations.py   sizing relations of the shunt-feedback stage
# ----------------------------------------------------------------------------

import math

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


def db(ratio):
    return 20.0 * math.log10(abs(ratio))


# ----------------------------------------------------------------------------
# Gain and match
# ----------------------------------------------------------------------------

def effective_gm(gm, emitter_ohm):
    """Transconductance lowered by the emitter resistance."""
    return gm / (1.0 + gm * emitter_ohm)


def follower_gain(load_ohm, output_ohm):
    """G_EF of the emitter follower into its load."""
    return load_ohm / (load_ohm + output_ohm)


def follower_output(zout_ideal_source, source_ohm, beta):
    """Output resistance of the follower fed from source_ohm."""
    return zout_ideal_source + source_ohm / (beta + 1.0)


def open_loop_gain(gm_eff, collector_ohm, follower):
    return gm_eff * collector_ohm * follower


def input_impedance(feedback_ohm, gain, shunt_ohm=math.inf):
    """Zin = Rf / (1 + A), with the base network in parallel."""
    return 1.0 / ((1.0 + gain) / feedback_ohm + (0.0 if math.isinf(shunt_ohm) else 1.0 / shunt_ohm))


def feedback_for_match(source_ohm, gain, shunt_ohm=math.inf):
    """Rf that gives Zin equal to the source resistance."""
    return (1.0 + gain) / (1.0 / source_ohm - (0.0 if math.isinf(shunt_ohm) else 1.0 / shunt_ohm))


def closed_loop_gain(gain, feedback_ohm, source_ohm, shunt_ohm=math.inf):
    """|Sdd21| of the matched stage, A when Zin equals the source resistance."""
    shunt = 0.0 if math.isinf(shunt_ohm) else source_ohm / shunt_ohm
    return 2.0 * gain / (1.0 + shunt + source_ohm * (1.0 + gain) / feedback_ohm)


# ----------------------------------------------------------------------------
# Band edges
# ----------------------------------------------------------------------------

def open_loop_pole(collector_ohm, collector_f):
    """BW = 1 / (2 pi RA CA)."""
    return 1.0 / (2.0 * math.pi * collector_ohm * collector_f)


def closed_loop_edge(collector_ohm, collector_f, gain, feedback_ohm, feedback_f):
    """1 / (2 pi f) = RA CA (2 + A) / (2 (1 + A)) + Rf Cf / 2."""
    constant = collector_ohm * collector_f * (2.0 + gain) / (2.0 * (1.0 + gain)) + feedback_ohm * feedback_f / 2.0
    return 1.0 / (2.0 * math.pi * constant)


def coupling_for_lower_edge(lower_edge_hz, base_ohm, factor=0.55):
    """Coupling capacitor whose closed-loop lower edge is factor / (2 pi C Rbase)."""
    return factor / (2.0 * math.pi * lower_edge_hz * base_ohm)


def lower_edge(coupling_f, base_ohm, factor=0.55):
    return factor / (2.0 * math.pi * coupling_f * base_ohm)


# ----------------------------------------------------------------------------
# Half circuit at one frequency
# ----------------------------------------------------------------------------

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on small complex systems."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) == 0.0:
            raise ZeroDivisionError("singular half-circuit matrix")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0j] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def half_circuit(frequency, p):
    """Sdd21 and Zin of one half from a four-node model (input, base, collector, output).

    p holds the element values: source_ohm, block_f, input_f, input_g, coupling_f,
    base_ohm, base_f, miller_f, gm, collector_ohm, collector_f, follower_gm,
    follower_g, follower_f, feedback_ohm, feedback_f, load_ohm, output_f.
    """
    s = 2j * math.pi * frequency
    y_source = 1.0 / (p["source_ohm"] + 1.0 / (s * p["block_f"]))
    y_load = 1.0 / (p["load_ohm"] + 1.0 / (s * p["block_f"]))
    y_couple = s * p["coupling_f"]
    y_feedback = 1.0 / p["feedback_ohm"] + s * p["feedback_f"]
    y_miller = s * p["miller_f"]
    y_follow = p["follower_g"] + s * p["follower_f"]
    gm, gf = p["gm"], p["follower_gm"]

    # nodes: 0 input, 1 base, 2 collector, 3 output
    matrix = [
        [y_source + p.get("input_g", 0.0) + s * p["input_f"] + y_couple + y_feedback, -y_couple, 0, -y_feedback],
        [-y_couple, y_couple + 1.0 / p["base_ohm"] + s * p["base_f"] + y_miller, -y_miller, 0],
        [0, gm - y_miller, y_miller + 1.0 / p["collector_ohm"] + s * p["collector_f"] + y_follow, -y_follow],
        [-y_feedback, 0, -y_follow - gf, y_follow + gf + y_feedback + y_load + s * p["output_f"]],
    ]
    source = [y_source, 0, 0, 0]
    v_in, _, _, v_out = solve(matrix, source)
    load_share = p["load_ohm"] / (p["load_ohm"] + 1.0 / (s * p["block_f"]))
    sdd21 = 2.0 * v_out * load_share
    current = (1.0 - v_in) * y_source
    return sdd21, v_in / current


def upper_edge(elements, reference_hz=10e6, edge_db=3.0, stop_hz=100e9):
    """First frequency above the reference where |Sdd21| of the half circuit is edge_db down."""
    level = abs(half_circuit(reference_hz, elements)[0]) * 10 ** (-edge_db / 20)
    low = reference_hz
    while low < stop_hz:
        high = low * 1.25
        if abs(half_circuit(high, elements)[0]) <= level:
            for _ in range(14):
                middle = math.sqrt(low * high)
                if abs(half_circuit(middle, elements)[0]) <= level:
                    high = middle
                else:
                    low = middle
            return math.sqrt(low * high)
        low = high
    raise ValueError(f"the half circuit does not fall {edge_db:g} dB below {stop_hz:g} Hz")


def reflection(impedance, reference_ohm):
    return (impedance - reference_ohm) / (impedance + reference_ohm)


def s11_db(impedance, reference_ohm):
    return 20.0 * math.log10(max(abs(reflection(impedance, reference_ohm)), 1e-12))
