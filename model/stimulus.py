import numpy as np

PERIOD = 50e-9
FIRST_EDGE = 50e-9
WARMUP = 4
SETUP = 12.5e-9
LAUNCH = PERIOD / 2
EDGE = 1e-9
WINDOW = (10e-9, 1e-9)
LSB_VOLTS = 3.90625e-6 * 500
HOLD = 60e-9
HOLD_START = 200e-9
HOLD_WINDOW = (15e-9, 2e-9)
HOLD_EDGE = 5e-9


def edge(index):
    """Time of the index-th rising clock edge at the source."""
    return FIRST_EDGE + index * PERIOD


def ramp_codes():
    return list(range(256))


def sine_codes(samples=64, cycles=3):
    """Codes 0 and 255, then a coherent sine of samples points over cycles periods."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return [0, 255] + [int(code) for code in np.clip(np.rint(127.5 + 127.5 * np.sin(phase)), 0, 255)]


def step_codes(hold=8):
    return [255] * hold + [0] * hold


SUPPLY_SAMPLES = 8


def supply_codes(samples=SUPPLY_SAMPLES):
    """One cycle of a full-scale sine led in by its last two samples, so that every code change in the
    supply window belongs to the periodic sine."""
    sine = sine_codes(samples, 1)[2:]
    return sine[-2:] + sine


def supply_window(samples=SUPPLY_SAMPLES):
    """(start, stop) of one whole sine cycle of supply_codes, for samples clocks: from 5 ns before the falling
    edge, and the D change with it, that precede the clock edge sampling the cycle's first code."""
    start = edge(WARMUP + 2) - LAUNCH - 5e-9
    return start, start + samples * PERIOD


def sample_windows(count):
    """(start, stop) of the window in which the output of code k is read: the end of its output period.

    Code k is sampled at edge WARMUP + k, the logic launches it on the next falling edge, and the unit
    latches pass it at edge WARMUP + k + 1, so it stands at the output until edge WARMUP + k + 2.
    """
    ends = np.array([edge(WARMUP + k + 2) for k in range(count)])
    return ends - WINDOW[0], ends - WINDOW[1]


def output_edges(count):
    """Clock edge at which the output of code k begins."""
    return np.array([edge(WARMUP + k + 1) for k in range(count)])


def warmup_stop():
    """End of the warm-up at code 0: a few nanoseconds before the clock edge that passes the record's first code."""
    return output_edges(1)[0] - 5e-9


def stop_time(count):
    return edge(WARMUP + count + 2)


def pattern(codes):
    """Code at the D pins for each clock, warm-up at code 0 included."""
    return [0] * WARMUP + list(codes) + [codes[-1]] * 2


def bit_points(codes, bit):
    """(time, level) corners of one D bit for a code a clock: the host launches each change with the clock's falling
    edge, LAUNCH before its sampling edge, so the bench's breakpoints of a clock fall on its two edges."""
    points = [(0.0, 0)]
    for index, code in enumerate(codes):
        value = (code >> bit) & 1
        if value != points[-1][1]:
            start = edge(index) - LAUNCH
            points += [(start, points[-1][1]), (start + EDGE, value)]
    return points


def bit_sources(codes, level="{dvdd}"):
    """PWL sources for D0..D7 on nodes pattern0..pattern7."""
    lines = []
    for bit in range(8):
        corners = bit_points(pattern(codes), bit)
        words = " ".join(f"{time * 1e12:.0f}p {level if value else 0}" for time, value in corners)
        lines.append(f"vpattern{bit} pattern{bit} 0 pwl({words})")
    return lines


def clock_source(level="{dvdd}"):
    high = PERIOD / 2 - EDGE
    return f"vclock clocksource 0 pulse(0 {level} {FIRST_EDGE * 1e9:.4g}n {EDGE * 1e9:.4g}n {EDGE * 1e9:.4g}n {high * 1e9:.4g}n {PERIOD * 1e9:.4g}n)"


def unit_bits(code):
    """DATA0..DATA18 for a code: thermometer units 1 to 15, then the binary 8, 4, 2 and 1 LSB units."""
    return [int(code >> 4 > unit) for unit in range(15)] + [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def hold_start(code):
    """Time at which a code of the linearity staircase is applied; code 0 stands from the start."""
    return 0.0 if code == 0 else HOLD_START + (code - 1) * HOLD


def hold_windows(count=256):
    """(start, stop) of the window at the end of each code's hold."""
    ends = np.array([HOLD_START + code * HOLD for code in range(count)])
    return ends - HOLD_WINDOW[0], ends - HOLD_WINDOW[1]


def word_sources(words, starts, level="{dvdd}", name="vpattern", high="pattern", low="0", ramp=EDGE):
    """PWL sources, one a unit bit, that apply each word of unit bits from its start time on, each change a ramp
    of the given length.

    Each source runs from node high to node low, each of which takes the bit's index (ground does not).
    """
    lines = []
    for index in range(19):
        points = [(0.0, words[0][index])]
        for start, word in zip(starts[1:], words[1:]):
            if word[index] != points[-1][1]:
                points += [(start, points[-1][1]), (start + ramp, word[index])]
        text = " ".join(f"{time * 1e12:.0f}p {level if value else 0}" for time, value in points)
        ground = "0" if low == "0" else f"{low}{index}"
        lines.append(f"{name}{index} {high}{index} {ground} pwl({text})")
    return lines


def staircase_sources(count=256, level="{dvdd}", name="vpattern", low="0"):
    """PWL sources that step the unit bits through every code in turn.

    Each change is a ramp of HOLD_EDGE centred where a ramp of EDGE from the code's hold start has its middle, so the
    buffers switch as they would on the shorter ramp, and it starts as the window before it closes. ngspice steps
    through the slower ramp in about a third fewer iterations.
    """
    codes = range(count)
    lead = (HOLD_EDGE - EDGE) / 2
    starts = [hold_start(code) - lead for code in codes]
    return word_sources([unit_bits(code) for code in codes], starts, level, name, low=low, ramp=HOLD_EDGE)


UNIT_VOLTAGES = (0.0, 0.5)


STEP_EDGES = (50e-9, 150e-9)
STEP_STOP = 235e-9


def step_clock_source(level="{dvdd}"):
    """Clock for the model's held step: high at the operating point, so the unit latches pass code 255, then
    rising edges every PERIOD from PERIOD on (the first rising edge after each of STEP_EDGES passes a new word)."""
    low = PERIOD / 2 - EDGE
    return (f"vclock clocksource 0 pulse({level} 0 {PERIOD / 2 * 1e9:.4g}n {EDGE * 1e9:.4g}n {EDGE * 1e9:.4g}n "
            f"{low * 1e9:.4g}n {PERIOD * 1e9:.4g}n)")


def step_words():
    """Code 255 from the start, code 0 at the first of STEP_EDGES and code 255 again at the second; each word
    reaches the unit latches SETUP before its edge, while CLK is low and the latches hold."""
    words = [unit_bits(255), unit_bits(0), unit_bits(255)]
    starts = [0.0] + [edge - SETUP for edge in STEP_EDGES]
    return words, starts


READ_HOLD = 2
READ_TEST_RISE = 100e-9
READ_SWITCH = 2e-6
READ_CONVERSION_CLOCKS = 16 + 64 + 1 + 9
READ_FRAME_CLOCKS = round(READ_TEST_RISE / PERIOD) + 3 + 2 * READ_CONVERSION_CLOCKS
READ_WATCH_CLOCKS = round(READ_TEST_RISE / PERIOD) + 3 + READ_CONVERSION_CLOCKS + 17
READ_MARGIN = 32
READ_TAIL = 10e-9


def read_codes():
    """Codes 0, 16, ..., 240: the output steps between them are the thermometer units' currents."""
    return list(range(0, 256, 16))


def read_windows():
    """(start, stop) at the end of each held code's output, READ_HOLD clocks a code."""
    ends = np.array([edge(WARMUP + READ_HOLD * index + READ_HOLD + 1) for index in range(len(read_codes()))])
    return ends - 60e-9, ends - 2e-9


def read_stair_stop():
    return read_windows()[1][-1] + 2e-9


def read_stop(count_large, count_small):
    """End of the readout, READ_TAIL after the rising edge that samples the second frame's last bit.

    TEST rises at READ_TEST_RISE and passes two synchronizer flops and the idle state, and each conversion
    then takes its setup, integration, count, stop clock and frame. Each count may run READ_MARGIN past the
    value expected for it; a longer one cuts the second frame, which the reading rejects.
    """
    return PERIOD * (READ_FRAME_CLOCKS + count_large + count_small + 2 * READ_MARGIN) + READ_TAIL


def read_watch(count_large):
    """A time at which IRST is low in the second conversion while the first count stays within its margin:
    the rise of IRST after it ends the readout, one clock after the second frame's last bit."""
    return PERIOD * (READ_WATCH_CLOCKS + count_large + READ_MARGIN)


def readout_sources(level="{dvdd}"):
    """The tester's pins for the test reading: a staircase in normal mode (readout_mode 0), or TEST high with
    D[3:0] naming the first unit, then the second from READ_SWITCH on (readout_mode 1). Each bit is a staircase
    source and a select source in series, each scaled by its mode."""
    lines = []
    held = [0] * WARMUP + [code for code in read_codes() for _ in range(READ_HOLD)] + [read_codes()[-1]] * 2
    for bit in range(8):
        points = bit_points(held, bit)
        words = " ".join(f"{time * 1e12:.0f}p {'{' + level.strip('{}') + ' * (1 - readout_mode)}' if value else 0}"
                         for time, value in points)
        lines.append(f"vstair{bit} pattern{bit} select{bit} pwl({words})" if len(points) > 1 else f"vstair{bit} pattern{bit} select{bit} 0")
        if bit < 4:
            first, second = f"{{{level.strip('{}')} * readout_mode * first_bit{bit}}}", f"{{{level.strip('{}')} * readout_mode * second_bit{bit}}}"
            lines.append(f"vselect{bit} select{bit} 0 pwl(0 {first} {READ_SWITCH * 1e12:.0f}p {first} "
                         f"{(READ_SWITCH + EDGE) * 1e12:.0f}p {second})")
        else:
            lines.append(f"vselect{bit} select{bit} 0 0")
    rise = READ_TEST_RISE * 1e12
    lines.append(f"vtest testsource 0 pwl(0 0 {rise:.0f}p 0 {rise + EDGE * 1e12:.0f}p {{{level.strip('{}')} * readout_mode}})")
    return lines
