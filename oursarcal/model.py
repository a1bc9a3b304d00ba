"""Converter model"""

from dataclasses import asdict, dataclass, replace

import numpy as np

from .array_terms import UPPER_BITS, ArrayCapacitance

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 2 ** BITS
CAL_BITS = 5
CAL_MID = 16
CAL_TOP = 2 ** CAL_BITS - 1
REPEATS = (1, 2, 4, 8)

# Calibration plates' high level over VREF: VREF in coarse mode, VCM in fine mode
COARSE_SWING = 1.0

# Unit counts of the drawn array, which set how mismatch adds up on each capacitor
PLATE_UNITS = tuple(2 ** k for k in range(BITS))
DUMMY_UNITS = 1
CALIBRATION_UNITS = tuple(2 ** j for j in range(CAL_BITS))
BRIDGE_UNITS = 12

# DNL and INL given to an instance whose calibration or correction saturated, so that it
# counts as failing
FAULT_LSB = 1000.0

# Sine record of the SNDR figure
RECORD = 4096
SINE_BIN = 2011
SINE_DBFS = -0.5
SAMPLE_RATE = 1e6


class ModelError(ValueError):
    """Parameters that the model cannot use."""


@dataclass(frozen=True)
class Parameters:
    """Nominal design and block figures at one corner."""
    array: ArrayCapacitance     # nominal capacitances of the array, farads
    top_devices: float          # device capacitance on TOP beyond the array's capacitors, farads
    vref: float                 # volts
    temperature: float          # degrees C
    unit_capacitance: float     # one 1.5 um MIM unit, farads
    unit_sigma: float           # sigma / mean of one unit
    offset_nominal: float       # comparator offset at TOP, volts
    offset_sigma: float         # its mismatch sigma, volts
    noise: float                # comparator input noise at TOP, volts rms
    tau_curve: tuple = ((0.0, 0.0), (1.2, 0.0))   # (plate volts, switch time constant s)
    bridge_units: int = BRIDGE_UNITS
    calibration_swing: float = COARSE_SWING     # calibration plates' high level over VREF

    def check(self):
        """Refuse a missing, negative or non-finite figure."""
        figures = {
            "top_devices": self.top_devices, "vref": self.vref, "temperature": self.temperature,
            "unit_capacitance": self.unit_capacitance, "unit_sigma": self.unit_sigma,
            "offset_nominal": self.offset_nominal, "offset_sigma": self.offset_sigma,
            "noise": self.noise, "calibration_swing": self.calibration_swing,
        }
        for name, value in figures.items():
            if value is None or not np.isfinite(value):
                raise ModelError(f"{name} is {value!r}")
        for name in ("top_devices", "unit_sigma", "offset_sigma", "noise"):
            if figures[name] < 0:
                raise ModelError(f"{name} is negative: {figures[name]!r}")
        for name in ("vref", "unit_capacitance"):
            if figures[name] <= 0:
                raise ModelError(f"{name} must be positive: {figures[name]!r}")
        if not 0 < self.calibration_swing <= 1:
            raise ModelError(f"calibration_swing {self.calibration_swing!r} is not a high level "
                             "between VSS and VREF, over VREF")
        if self.unit_sigma > 0.05:
            raise ModelError(f"unit_sigma {self.unit_sigma!r} is not a fraction near 0.003")
        if self.array.top_parasitic is None or self.array.x_parasitic is None:
            raise ModelError("the array lacks its parasitic capacitances")
        on_x = self.array.bridge + sum(self.array.calibration.values())
        if self.array.x_total < on_x:
            raise ModelError(f"x_total {self.array.x_total!r} is below the bridge and calibration "
                             f"capacitors on X ({on_x!r})")
        curve = np.asarray(self.tau_curve, dtype=float)
        if curve.ndim != 2 or curve.shape[1] != 2 or curve.shape[0] < 2:
            raise ModelError("tau_curve needs at least two (level, tau) pairs")
        if not np.all(np.isfinite(curve)) or np.any(curve[:, 1] < 0):
            raise ModelError("tau_curve holds a negative or non-finite time constant")
        return self

    @property
    def lsb(self):
        return self.vref / CODES


def fine_mode(parameters, vcm):
    """The same converter with its calibration plates swinging from VSS to VCM."""
    return replace(parameters, calibration_swing=vcm / parameters.vref)


def coarse_mode(parameters):
    """The same converter with its calibration plates swinging from VSS to VREF."""
    return replace(parameters, calibration_swing=COARSE_SWING)


@dataclass
class Instances:
    """Array, comparator and noise of n converters, referred to the input in LSB."""
    weight: np.ndarray          # (n, 10) bit weights, 1024 C_k / C_all
    dummy: np.ndarray           # (n,) weight of CD
    step: np.ndarray            # (n, 5) input change of each calibration bit in the mode's swing
    offset: np.ndarray          # (n,) comparator offset
    attenuation: np.ndarray     # (n,) a = C_all C_X / det, TOP change over input change
    noise: np.ndarray           # (n,) comparator noise, rms
    reset_noise: np.ndarray     # (n,) kT/C of TOP at the reset switch's opening
    sampling_noise: np.ndarray  # (n,) kT/C of the bottom plates at the sampling instant
    terms_exact: np.ndarray     # (n, 5) 1024 C_k / C_all - 2^k for k = 5..9

    @property
    def count(self):
        return self.weight.shape[0]


# Array network
#   TOP: C_k to plate k, CD, the bridge Cb to X and Cp to fixed nets (devices included)
#   X:   K_j to calibration plate j, Cb and its own parasitic
#   det = C_TOP C_X - Cb^2, and a plate step dV_k moves TOP by C_X C_k dV_k / det,
#   a calibration step dW_j by Cb K_j dW_j / det.
#   Referred to the input in LSB, with dV_in = dV_k and dW_j = s VREF (s the calibration swing):
#   weight_k = 1024 C_k / C_all, step_j = 1024 s Cb K_j / (C_X C_all), a = C_all C_X / det.
def build(parameters, count=1, seed=None, mismatch=True):
    """Draw n instances around the nominal array, or the nominal array alone."""
    parameters.check()
    array = parameters.array
    nominal_plates = np.array([array.plates[k] for k in range(BITS)])
    nominal_calibration = np.array([array.calibration[j] for j in range(CAL_BITS)])
    rng = np.random.default_rng(seed)

    # Add each capacitor's unit mismatch, sigma C_u sqrt(N)
    def drawn(nominal, units, shape):
        if not mismatch:
            return np.broadcast_to(nominal, shape).astype(float)
        spread = parameters.unit_sigma * parameters.unit_capacitance * np.sqrt(units)
        return nominal + spread * rng.standard_normal(shape)

    plates = drawn(nominal_plates, np.array(PLATE_UNITS), (count, BITS))
    dummy = drawn(array.dummy, DUMMY_UNITS, (count,))
    calibration = drawn(nominal_calibration, np.array(CALIBRATION_UNITS), (count, CAL_BITS))
    bridge = drawn(array.bridge, parameters.bridge_units, (count,))
    top_other = array.top_parasitic + parameters.top_devices

    # Count X's coupling to the plates as fixed, as the extraction's total on X does, so the
    # nominal step is the one that the converter bench computes from the same netlist
    x_other = array.x_total - array.bridge - nominal_calibration.sum()

    # Solve the two-node network
    c_all = plates.sum(axis=1) + dummy
    c_top = c_all + bridge + top_other
    c_x = calibration.sum(axis=1) + bridge + x_other
    det = c_top * c_x - bridge ** 2
    attenuation = c_all * c_x / det
    weight = CODES * plates / c_all[:, None]
    swing = parameters.calibration_swing
    step = CODES * swing * bridge[:, None] * calibration / (c_x * c_all)[:, None]

    # Refer the comparator and kT/C to the input
    lsb = parameters.lsb
    if mismatch:
        offset_top = parameters.offset_nominal + parameters.offset_sigma * rng.standard_normal(count)
    else:
        offset_top = np.full(count, parameters.offset_nominal)
    kelvin = parameters.temperature + 273.15
    reset_noise = np.sqrt(BOLTZMANN * kelvin * c_x / det) / attenuation / lsb
    sampling_noise = np.sqrt(BOLTZMANN * kelvin / c_all) / lsb
    terms = weight[:, list(UPPER_BITS)] - 2.0 ** np.array(UPPER_BITS)
    noise = np.full(count, parameters.noise) / attenuation / lsb
    return Instances(weight, CODES * dummy / c_all, step, offset_top / attenuation / lsb,
                     attenuation, noise, reset_noise, sampling_noise, terms)


def bits_of(code, width):
    """(..., width) array of the bits of integer codes, bit 0 first."""
    code = np.asarray(code)
    return (code[..., None] >> np.arange(width)) & 1


def calibration_shift(instances, code):
    """Input-referred shift of calibration code c against the mid code 16."""
    change = bits_of(code, CAL_BITS) - bits_of(CAL_MID, CAL_BITS)
    return np.einsum("n...j,nj->n...", change, instances.step)


def wrap16(value):
    """Two's-complement wrap of the controller's 16-bit term arithmetic."""
    return ((np.asarray(value, dtype=np.int64) + 2 ** 15) % 2 ** 16) - 2 ** 15


@dataclass
class Calibration:
    """What the controller holds after its start-up calibration, one row per instance."""
    offset_code: np.ndarray     # (n,) null result c0
    base: np.ndarray            # (n,) base code B
    residue_sums: np.ndarray    # (n, 5) sum of c_down - c_up, bits 5..9
    terms: np.ndarray           # (n, 5) e_k in 1/256 step, bits 5..9
    fault: np.ndarray           # (n,) CAL_FAULT after calibration

    def term_steps(self):
        return self.terms / 256.0

    def read_term_steps(self):
        """Terms as READ_DATA gives them, rounded to 1/16 step."""
        return ((self.terms + 8) >> 4) / 16.0


def step_lsb(parameters):
    """Input change of one calibration code on the nominal array in the parameters' mode."""
    nominal = build(parameters, 1, mismatch=False)
    return float(nominal.step.sum() / CAL_TOP)


class Comparator:
    """Decisions of the comparator, with fresh noise for each one."""

    def __init__(self, instances, rng):
        self.instances = instances
        self.rng = rng

    def decide(self, difference):
        """COMP: 1 where TOP, as an input-referred difference, is above offset plus noise."""
        per_instance = (-1,) + (1,) * (np.ndim(difference) - 1)
        offset = self.instances.offset.reshape(per_instance)
        noise = 0.0
        if np.any(self.instances.noise > 0):
            scale = self.instances.noise.reshape(per_instance)
            noise = scale * self.rng.standard_normal(np.shape(difference))
        return np.asarray(difference > offset + noise)


def plate_level(instances, plates):
    """Input-referred level of a plate state: bit 0 is DD, bit k + 1 is D[k]."""
    state = bits_of(plates, BITS + 1)
    weights = np.concatenate([instances.dummy[:, None], instances.weight], axis=1)
    return np.einsum("n...b,nb->n...", state, weights)


def measurement_plates(bit, capacitor_high):
    """Plate state of a residue measurement, as in the controller's plates()."""
    if capacitor_high:
        return 1 << (bit + 1)
    return (1 << (bit + 1)) - 1


def search(comparator, instances, first_plates, second_plates, base, rng):
    """Five-step SAR on the calibration code after the plates swap, as in cycles 2 to 7.

    TOP is held at the reset with the plates in their first state and CAL at the base, so a
    decision compares the swap plus the calibration change with the offset.
    """
    count = instances.count
    swap = plate_level(instances, np.full(count, second_plates)) \
        - plate_level(instances, np.full(count, first_plates))
    held = instances.reset_noise * rng.standard_normal(count)
    code = np.full(count, CAL_MID)
    for bit in range(CAL_BITS - 1, -1, -1):
        shift = calibration_shift(instances, code) - calibration_shift(instances, base)
        comp = comparator.decide(swap + shift + held)
        code = np.where(comp, code & ~(1 << bit), code)
        if bit > 0:
            code = code | (1 << (bit - 1))
    return code


def calibrate(instances, repeats=8, seed=None):
    """Start-up calibration exactly as the controller runs it."""
    if repeats not in REPEATS:
        raise ModelError(f"CAL_REPEAT must be one of {REPEATS}, not {repeats!r}")
    rng = np.random.default_rng(seed)
    comparator = Comparator(instances, rng)
    count = instances.count

    def saturated(code):
        return (code == 0) | (code == CAL_TOP)

    # Null measurement from the mid code; the base centres the residue searches
    offset_code = search(comparator, instances, 0, 0, np.full(count, CAL_MID), rng)
    fault = saturated(offset_code)
    base = np.where(offset_code == 0, CAL_TOP, (32 - offset_code) % 32)

    # Residues of C9 down to C5, alternating up and down, 2 n measurements each
    sums = np.zeros((count, len(UPPER_BITS)), dtype=np.int64)
    for bit in UPPER_BITS:
        slot = bit - 5
        for index in range(2 * repeats):
            down = index & 1
            first = measurement_plates(bit, down)
            second = measurement_plates(bit, not down)
            code = search(comparator, instances, first, second, base, rng)
            fault |= saturated(code)
            sums[:, slot] += code if down else -code

    # Terms with 8 fraction bits: R_k = sum / (2 n), e9 = R9 / 2, e_k = (R_k - e9 - ...) / 2
    log_repeats = REPEATS.index(repeats)
    residue = wrap16(sums << (7 - log_repeats))
    terms = np.zeros_like(residue)
    above = np.zeros(count, dtype=np.int64)
    for bit in UPPER_BITS:
        slot = bit - 5
        terms[:, slot] = wrap16(wrap16(residue[:, slot] - above) >> 1)
        above = wrap16(above + terms[:, slot])
    return Calibration(offset_code, base, sums, terms, fault)


def correction_table(calibration, enabled=True):
    """Calibration code and saturation for each set of upper bits, (n, 32) each.

    CAL = 16 - floor(S + 0.5) in steps, S the sum of terms over the set upper bits.
    """
    count = calibration.terms.shape[0]
    if not enabled:
        return np.full((count, 32), CAL_MID), np.zeros((count, 32), dtype=bool)
    upper = bits_of(np.arange(32), 5)          # (32, 5), bit 0 is D[5]
    sums = calibration.terms @ upper.T          # (n, 32)
    rounded = (sums + 128) >> 8
    result = CAL_MID - rounded
    return np.clip(result, 0, CAL_TOP), (result < 0) | (result > CAL_TOP)


class Converter:
    """Conversions of calibrated instances, with the trial code's correction applied."""

    def __init__(self, instances, calibration, enabled=True):
        self.instances = instances
        codes, saturated = correction_table(calibration, enabled)
        self.cal_codes = codes
        self.fault = calibration.fault | saturated.any(axis=1)
        self.cal_shift = calibration_shift(instances, codes)       # (n, 32)
        self.lower = plate_level_table(instances, range(5))        # (n, 32)
        self.upper = plate_level_table(instances, range(5, 10))    # (n, 32)

    def threshold(self, code):
        """Input-referred DAC level of a trial code with its correction, (n, m)."""
        upper = code >> 5
        lower = code & 31
        def take(table, index):
            return np.take_along_axis(table, index, axis=1)

        return take(self.upper, upper) + take(self.lower, lower) + take(self.cal_shift, upper)

    def convert(self, sampled, rng=None):
        """Codes of (n, m) sampled inputs in LSB; noise needs an rng."""
        sampled = np.asarray(sampled, dtype=float)
        if rng is None:
            comparator = Comparator(replace(self.instances, noise=np.zeros(self.instances.count)), None)
        else:
            comparator = Comparator(self.instances, rng)
            kt_c = np.hypot(self.instances.sampling_noise, self.instances.reset_noise)
            sampled = sampled + kt_c[:, None] * rng.standard_normal(sampled.shape)
        code = np.zeros(sampled.shape, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            trial = code | (1 << bit)
            comp = comparator.decide(self.threshold(trial) - sampled)
            code = np.where(comp, code, trial)
        return code

    def transitions(self, iterations=40):
        """Input levels T_k where the noise-free code first reaches k, k = 1..1023, (n, 1023).

        A binary search over fixed thresholds is monotonic whatever the weights, so each
        level is found by bisection.
        """
        count = self.instances.count
        target = np.broadcast_to(np.arange(1, CODES), (count, CODES - 1))
        low = np.full(target.shape, -64.0)
        high = np.full(target.shape, CODES + 64.0)
        for _ in range(iterations):
            middle = 0.5 * (low + high)
            above = self.convert(middle) >= target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return high


def plate_level_table(instances, bits):
    """Input-referred level of each pattern of five main bits, (n, 32)."""
    bits = list(bits)
    pattern = bits_of(np.arange(32), 5)                      # (32, 5)
    return instances.weight[:, bits] @ pattern.T


@dataclass
class Linearity:
    dnl: np.ndarray     # (n, 1022) codes 1..1022, in average code widths
    inl: np.ndarray     # (n, 1023) codes 1..1023, endpoint fit

    @property
    def worst_dnl(self):
        return np.abs(self.dnl).max(axis=1)

    @property
    def worst_inl(self):
        return np.abs(self.inl).max(axis=1)


def linearity(transitions):
    """DNL and INL from the transition levels, against the endpoint code width."""
    width = np.diff(transitions, axis=1)
    average = (transitions[:, -1] - transitions[:, 0]) / (CODES - 2)
    dnl = width / average[:, None] - 1
    inl = (transitions - transitions[:, :1]) / average[:, None] - np.arange(CODES - 1)
    return Linearity(dnl, inl)


def sine_record(parameters, count):
    """Sampled plate levels in LSB of a coherent -0.5 dBFS sine, (n, RECORD).

    The plates track through the input switch, so the level held at the sampling instant lags
    by tau(v) dv/dt, and a time constant that moves with the level distorts it.
    """
    lsb = parameters.lsb
    frequency = SINE_BIN / RECORD * SAMPLE_RATE
    time = np.arange(RECORD) / SAMPLE_RATE
    amplitude = 10 ** (SINE_DBFS / 20) * parameters.vref / 2
    centre = parameters.vref / 2
    phase = 2 * np.pi * frequency * time
    level = centre + amplitude * np.sin(phase)
    slope = 2 * np.pi * frequency * amplitude * np.cos(phase)
    curve = np.asarray(parameters.tau_curve, dtype=float)
    order = np.argsort(curve[:, 0])
    tau = np.interp(level, curve[order, 0], curve[order, 1])
    held = (level - tau * slope) / lsb
    return np.broadcast_to(held, (count, RECORD)), frequency


def sndr_db(codes):
    """SNDR of coherent records (n, RECORD) with the sine in bin SINE_BIN."""
    spectrum = np.abs(np.fft.rfft(codes - codes.mean(axis=1, keepdims=True), axis=1)) ** 2
    signal = spectrum[:, SINE_BIN]
    rest = spectrum[:, 1:].sum(axis=1) - signal
    return 10 * np.log10(signal / rest)


def percentile95(values):
    """The value that 95% of instances stay at or below, no interpolation."""
    return float(np.percentile(values, 95, method="higher"))


@dataclass
class Run:
    """Calibrated and raw results of n instances."""
    calibration: Calibration
    fault: np.ndarray           # (n,) CAL_FAULT after calibration and over every trial code
    linearity: dict             # True (calibrated) or False (raw) -> Linearity
    codes: dict                 # True or False -> (n, RECORD) codes of the sine


@dataclass
class Figures:
    dnl_p95: float
    inl_p95: float
    sndr_median: float
    faults: int
    raw_dnl_p95: float
    raw_inl_p95: float
    raw_sndr_median: float


def simulate(parameters, repeats=8, count=200, seed=1):
    """Calibrate n fixed-seed instances, then find their transitions and convert a sine."""
    mismatch_seed, noise_seed, record_seed = np.random.SeedSequence(seed).spawn(3)
    instances = build(parameters, count, np.random.default_rng(mismatch_seed))
    calibration = calibrate(instances, repeats, np.random.default_rng(noise_seed))
    held, _ = sine_record(parameters, count)
    lines, codes = {}, {}
    for enabled in (True, False):
        converter = Converter(instances, calibration, enabled)
        if enabled:
            fault = converter.fault
        lines[enabled] = linearity(converter.transitions())
        codes[enabled] = converter.convert(held, np.random.default_rng(record_seed))
    return Run(calibration, fault, lines, codes)


def evaluate(parameters, repeats=8, count=200, seed=1):
    """Calibrated and raw figures of n fixed-seed instances.

    An instance whose calibration or correction saturated counts as failing DNL and INL.
    """
    run = simulate(parameters, repeats, count, seed)
    calibrated, raw = run.linearity[True], run.linearity[False]
    return Figures(
        percentile95(np.where(run.fault, FAULT_LSB, calibrated.worst_dnl)),
        percentile95(np.where(run.fault, FAULT_LSB, calibrated.worst_inl)),
        float(np.median(sndr_db(run.codes[True]))), int(run.fault.sum()),
        percentile95(raw.worst_dnl), percentile95(raw.worst_inl),
        float(np.median(sndr_db(run.codes[False]))))


def to_record(parameters):
    """Parameters as plain JSON types."""
    record = asdict(parameters)
    record["array"]["plates"] = {str(k): v for k, v in parameters.array.plates.items()}
    record["array"]["calibration"] = {str(k): v for k, v in parameters.array.calibration.items()}
    record["tau_curve"] = [list(pair) for pair in parameters.tau_curve]
    return record


def from_record(record):
    """Parameters from to_record's output, checked."""
    try:
        array = dict(record["array"])
        array["plates"] = {int(k): float(v) for k, v in array["plates"].items()}
        array["calibration"] = {int(k): float(v) for k, v in array["calibration"].items()}
        values = dict(record)
        values["array"] = ArrayCapacitance(**array)
        values["tau_curve"] = tuple(tuple(pair) for pair in record["tau_curve"])
        return Parameters(**values).check()
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"parameter record is incomplete: {error}") from None


def agreement_codes(parameters, levels, repeats=1, enabled=True):
    """Codes of the nominal array at DC levels (LSB), noise off, nominal offset."""
    quiet = replace(parameters, noise=0.0)
    instances = build(quiet, 1, mismatch=False)
    instances = replace(instances, reset_noise=np.zeros(1), sampling_noise=np.zeros(1))
    calibration = calibrate(instances, repeats, seed=0)
    converter = Converter(instances, calibration, enabled)
    codes = converter.convert(np.asarray(levels, dtype=float)[None, :])
    return [int(c) for c in codes[0]], calibration
