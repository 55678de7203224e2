import cmath
import math
import numbers

BOLTZMANN = 1.380649e-23  # J/K
ROOM = 300.15  # K, 27 C

# FIRST CUT
GAIN = 4
CF = 100e-15
CS = GAIN * CF
CIN = 30e-15  # OTA input, each side
CL = 500e-15  # bench load, each side
CC = (25e-15, 50e-15)  # CMFB sense capacitor, range of the plan
CR = 50e-15  # CMFB refresh capacitor, first value; it sits across Cc while the output settles
SETTLE_TIME = 1.0e-6
SETTLE_ERROR = 1e-3


# INPUT CHECKS

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above zero: {value!r}")
    return value


def _not_negative(name, value):
    value = _number(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative: {value!r}")
    return value


def _fraction(name, value):
    value = _number(name, value)
    if not 0 < value < 1:
        raise ValueError(f"{name} must lie between 0 and 1: {value!r}")
    return value


def _beta(value):
    value = _number("beta", value)
    if not 0 < value <= 1:
        raise ValueError(f"beta must lie in (0, 1]: {value!r}")
    return value


# CAPACITORS

def capacitors(cf=CF, gain=GAIN):
    """Cs and Cf of one side, in that order."""
    cf = _positive("cf", cf)
    return _positive("gain", gain) * cf, cf


def unit_counts(cs, cf, unit):
    """Number of unit MIM capacitors in Cs and in Cf. Either one that is not a whole number of units fails."""
    unit = _positive("unit", unit)
    counts = []
    for name, value in (("cs", cs), ("cf", cf)):
        ratio = _positive(name, value) / unit
        count = round(ratio)
        if count < 1 or abs(ratio - count) > 1e-6 * count:
            raise ValueError(f"{name} of {value:g} F is not a whole number of {unit:g} F units")
        counts.append(count)
    return tuple(counts)


# SETTLING

def feedback_factor(cs, cf, cin):
    cs, cf, cin = _positive("cs", cs), _positive("cf", cf), _not_negative("cin", cin)
    return cf / (cf + cs + cin)


def effective_load(cl, cf, beta, cc, cpar):
    """Load of one output in amplify, with Cf in series with Cs + Cin of the summing node.

    cc is everything the CMFB hangs on the output in amplify: the sense capacitor and the refresh capacitor
    that phi2 places across it.
    """
    cl, cf = _positive("cl", cl), _positive("cf", cf)
    cc, cpar = _not_negative("cc", cc), _not_negative("cpar", cpar)
    return cl + cf * (1 - _beta(beta)) + cc + cpar


def slew_rate(itail, ip, cleff):
    """Rate of one output while the pair is fully steered (V/s).

    The CMFB holds the common mode, so each output moves at half the differential rate. The differential
    slewing current is the tail current while Ip covers it, and Ip once the folding branch starves.
    """
    itail, ip, cleff = _positive("itail", itail), _positive("ip", ip), _positive("cleff", cleff)
    return min(itail, ip) / (2 * cleff)


def slew_end(beta, gm_id):
    """Error left on one output when slewing ends (V)."""
    # We take the pair as fully steered while its differential input exceeds sqrt(2) * 2 / (gm/ID), the
    # square-law figure, and the loop as linear below it. The linear part then runs the whole ln(1/error)
    # time constants, which overstates it after a slew.
    steering = math.sqrt(2) * 2 / _positive("gm_id", gm_id)
    return steering / (2 * _beta(beta))


def slew_time(step, rate, linear=0.0):
    """Time one output slews through a step of its own (V), down to the linear range left at the end."""
    step, rate, linear = _positive("step", step), _positive("rate", rate), _not_negative("linear", linear)
    return max(step - linear, 0.0) / rate


def time_constant(cleff, beta, gm):
    return _positive("cleff", cleff) / (_beta(beta) * _positive("gm", gm))


def linear_time(tau, error=SETTLE_ERROR):
    return math.log(1 / _fraction("error", error)) * _positive("tau", tau)


def settling_time(step, rate, tau, error=SETTLE_ERROR, linear=0.0):
    return slew_time(step, rate, linear) + linear_time(tau, error)


def settles(step, rate, tau, error=SETTLE_ERROR, linear=0.0, limit=SETTLE_TIME):
    return settling_time(step, rate, tau, error, linear) <= _positive("limit", limit)


# NOISE

def autozero_noise(cs, cin, temp=ROOM):
    """Differential input-referred noise frozen at the end of autozero (V rms).

    Each summing node (Cs + Cin, with Cf shorted) samples kT / (Cs + Cin) through its closed switch, with
    the OTA output taken as a stiff source. The OTA's own band-limited noise in this phase is left out. The
    frozen charge reaches the output through Cf and is referred to the input through Cs, and the two sides
    add in power: vn^2 = 2 kT (Cs + Cin) / Cs^2.
    """
    cs, cin = _positive("cs", cs), _not_negative("cin", cin)
    kt = BOLTZMANN * _positive("temp", temp)
    return math.sqrt(2 * kt * (cs + cin) / cs**2)


def amplify_noise(cs, cf, beta, cleff, temp=ROOM, excess=1.0):
    """Differential input-referred noise of the OTA at the end of amplify (V rms).

    A single-pole loop gives kT / (beta CLeff) on each output times the OTA's excess factor (1 here means
    the noise of the pair alone with gamma of 1). The settled output is referred to the input through
    Cs / Cf, and the two sides add in power: vn^2 = 2 excess kT / (beta CLeff) (Cf / Cs)^2.
    """
    cs, cf, cleff = _positive("cs", cs), _positive("cf", cf), _positive("cleff", cleff)
    kt = BOLTZMANN * _positive("temp", temp)
    return math.sqrt(2 * _positive("excess", excess) * kt / (_beta(beta) * cleff)) * cf / cs


# OFFSET

def threshold_sigma(device, width, length):
    """Threshold sigma of one device from the kit's mismatch parameters (V); width and length in um."""
    # sw_mm_vth0 of each device and the shape terms of its delvto in the kit's model cards
    width, length = _positive("width", width), _positive("length", length)
    if device.startswith("nfet"):
        coefficient = 3.356e-3
        shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    elif device.startswith("pfet"):
        coefficient = 5.856e-3
        shape = (0.0230 * 8 / length + 0.9770) * (0.028 * 7 / width + 0.972) * (0.0005 * 56 / (width * length) + 0.9995)
    else:
        raise ValueError(f"no mismatch parameters for {device!r}")
    return coefficient * shape / math.sqrt(width * length)


def ota_offset(sigma1, sigma3, sigma9, gm3_gm1, gm9_gm1):
    """Input-referred offset sigma of the OTA from the threshold sigmas of the pair, sources and sinks."""
    sigma1, sigma3, sigma9 = (_not_negative(name, value) for name, value in
                              (("sigma1", sigma1), ("sigma3", sigma3), ("sigma9", sigma9)))
    gm3_gm1, gm9_gm1 = _positive("gm3_gm1", gm3_gm1), _positive("gm9_gm1", gm9_gm1)
    return math.sqrt(2) * math.hypot(sigma1, sigma3 * gm3_gm1, sigma9 * gm9_gm1)


def injection_offset(charge, cs):
    """Input-referred sigma of a charge mismatch left on the summing nodes when the autozero switches open."""
    return _not_negative("charge", charge) / _positive("cs", cs)


def column_offset(vos, cs, cf, injection=0.0):
    """Input-referred offset sigma after autozero.

    The autozero leaves the OTA offset on the output at unity gain, so it reaches the input as Vos Cf / Cs.
    """
    vos, injection = _not_negative("vos", vos), _not_negative("injection", injection)
    return math.hypot(vos * _positive("cf", cf) / _positive("cs", cs), injection)


# AUTOZERO LOOP

def _autozero_factors(frequency, gm, ro, pole, cl, ron, cs, cf, cin):
    """The OTA's transconductance, the feedback factor and the output admittance of one half in autozero."""
    s = 2j * math.pi * _positive("frequency", frequency)
    gm, ro, pole = _positive("gm", gm), _positive("ro", ro), _positive("pole", pole)
    cl, ron, cf = _positive("cl", cl), _positive("ron", ron), _positive("cf", cf)
    summing = _positive("cs", cs) + _not_negative("cin", cin)
    across = ron / (1 + s * ron * cf)
    beta = 1 / (1 + across * s * summing)
    admittance = 1 / ro + s * cl + 1 / (across + 1 / (s * summing))
    return gm / (1 + s / (2 * math.pi * pole)), beta, admittance


def autozero_loop_gain(frequency, gm, ro, pole, cl, ron, cs, cf, cin):
    """Differential loop gain of one half in autozero at FREQUENCY (Hz), positive at DC.

    The gate (RON) sits across Cf from the output to the summing node, which Cs and the pair load. The OTA is
    gm with its folding POLE (Hz) and RO, into CL and the feedback network.
    """
    transconductance, beta, admittance = _autozero_factors(frequency, gm, ro, pole, cl, ron, cs, cf, cin)
    return transconductance * beta / admittance


def autozero_margin(gm, ro, pole, cl, ron, cs, cf, cin, low=1e3, high=1e11):
    """(crossover in Hz, phase margin in deg) of the autozero loop; a loop that never crosses 1 fails."""
    values = (gm, ro, pole, cl, ron, cs, cf, cin)

    def magnitude(frequency):
        return abs(autozero_loop_gain(frequency, *values))

    if not magnitude(low) > 1 > magnitude(high):
        raise ValueError(f"the autozero loop does not fall through 1 between {low:g} Hz and {high:g} Hz")
    # |T| falls all the way: the OTA's 1/s, a falling beta and a load whose admittance only grows
    while high / low > 1 + 1e-9:
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)

    # Each factor's phase stays within a quarter turn, so their sum needs no unwrapping.
    transconductance, beta, admittance = _autozero_factors(crossover, *values)
    lag = cmath.phase(transconductance) + cmath.phase(beta) - cmath.phase(admittance)
    return crossover, 180.0 + math.degrees(lag)


# CURRENT

def supply_current(ip):
    """Column supply current. Every OTA branch draws from vdd through M3 or M4."""
    return 2 * _positive("ip", ip)
