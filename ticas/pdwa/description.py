"""The selection logic as instances of leaf cells on named nets.

The netlist writer and the layout generator both read this description, so
a change here reaches the schematic, the layout and the extracted netlist
alike. Sizes are not part of it: each instance names a variant, and the
variant's widths come from design/pdwa_logic.toml.

Timing is two-phase. The registers (pointer and counter) are pairs of
latches, the first open in phi2 and the second in phi1, so the pointer moves
at the phi1 edge. During phi1 the thermometer code runs through the encoder
and the shifter, which rotates it by the pointer, and the selection latches,
open in phi1, pass the rotated code to sel. They close as phi1 ends and hold
sel through phi2, so the selection is in place when the DAC's reference
switches close at the phi2 edge (design review DR-23). Neither the pointer
nor the flash's code moves in phi2, so one latch a column is enough. The
adder has both phases to form the next pointer.
"""

from dataclasses import dataclass

from .. import selection
from . import cells

UNITS = selection.UNITS
STAGES = 5
POINTER_BITS = 5
COUNTER_BITS = 7

# The counter starts here on reset, so its terminal count (all ones) comes at
# cycle FIRST_INVERSION and every 2**COUNTER_BITS cycles after.
COUNTER_RESET = 2 ** COUNTER_BITS - 1 - selection.FIRST_INVERSION

# the shifter's inverting buffers follow these stages (counted from 0)
BUFFERED_STAGES = (2, 4)

# variant: leaf cell kind
VARIANTS = {
    "inv": "inv",
    "nand2": "nand2",
    "nor2": "nor2",
    "xor2": "xor2",
    "mux2": "mux2",
    "encoder_inv": "inv",
    "encoder_nand2": "nand2",
    "encoder_nor2": "nor2",
    "flop": "flop",
    "latch": "latch",
    "shift_mux": "mux2",
    "shift_buffer": "inv",
    "sel_pre": "inv",
    "sel_driver": "inv",
    "pointer_pre": "inv",
    "pointer_driver": "inv",
    "clock_driver": "inv",
}

# nets that a bench may probe; the layout labels them
POINTER = tuple(f"ptr{bit}" for bit in range(POINTER_BITS))
TERMINAL_COUNT = "tc"


class DescriptionError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    variant: str
    pins: tuple           # (pin, net) in the kind's pin order

    @property
    def kind(self):
        return cells.kind(VARIANTS[self.variant])

    def net(self, pin):
        return dict(self.pins)[pin]

    @property
    def inputs(self):
        return [self.net(pin) for pin in self.kind.inputs]

    @property
    def outputs(self):
        return [self.net(pin) for pin in self.kind.outputs]


def instance(name, variant, **pins):
    if variant not in VARIANTS:
        raise DescriptionError(f"instance {name}: unknown variant {variant!r}")
    kind = cells.kind(VARIANTS[variant])
    if set(pins) != set(kind.pins):
        raise DescriptionError(f"instance {name}: pins {sorted(pins)} do not match "
                               f"{VARIANTS[variant]} pins {sorted(kind.pins)}")
    return Instance(name, variant, tuple((pin, pins[pin]) for pin in kind.pins))


def therm(index):
    return f"therm[{index}]"


def sel(index):
    return f"sel[{index}]"


def ports():
    inputs = [therm(index) for index in range(UNITS)] + ["phi1", "phi2", "rst"]
    outputs = [sel(index) for index in range(UNITS)]
    return inputs, outputs, ["vdd", "vss"]


def port_order():
    inputs, outputs, supplies = ports()
    return inputs[:UNITS] + outputs + inputs[UNITS:] + supplies


def check(found):
    """Raise unless every net has exactly one driver and at least one load.

    The block's inputs are driven from outside and its outputs loaded by the port.
    """
    inputs, outputs, supplies = ports()
    drivers = {net: ["port"] for net in inputs}
    loads = {net: ["port"] for net in outputs}
    for item in found:
        for pin, net in item.pins:
            if net not in supplies:
                (drivers if pin in item.kind.outputs else loads).setdefault(net, []).append(item.name)
    faults = []
    for net in sorted(set(drivers) | set(loads)):
        named = drivers.get(net, [])
        if len(named) != 1:
            faults.append(f"{net} has {len(named)} drivers" + (f" ({', '.join(named)})" if named else ""))
        if not loads.get(net):
            faults.append(f"{net} has no load")
    if faults:
        raise DescriptionError("; ".join(faults))


# blocks

def clocks():
    found = []
    for phase in (1, 2):
        found.append(instance(f"clock{phase}b", "clock_driver", a=f"phi{phase}", y=f"ck{phase}b"))
        found.append(instance(f"clock{phase}", "clock_driver", a=f"ck{phase}b", y=f"ck{phase}"))
    found.append(instance("resetb", "inv", a="rst", y="rstb"))
    return found


def register(name, d, q):
    return instance(name, "flop", d=d, q=q, cka="ck2", ckab="ck2b", ckb="ck1", ckbb="ck1b")


def shifter():
    """Five stages of transmission-gate muxes; stage k moves column i - 2**k to column i."""
    found = []
    source = [therm(column) for column in range(UNITS)]
    for stage in range(STAGES):
        distance = 2 ** stage
        out = [f"m{stage}_{column}" for column in range(UNITS)]
        for column in range(UNITS):
            found.append(instance(f"shift{stage}_{column}", "shift_mux", a=source[column],
                                  b=source[(column - distance) % UNITS], s=f"shift{stage}",
                                  sb=f"shiftb{stage}", y=out[column]))
        if stage in BUFFERED_STAGES:
            buffered = [f"b{stage}_{column}" for column in range(UNITS)]
            found += [instance(f"buffer{stage}_{column}", "shift_buffer", a=out[column], y=buffered[column])
                      for column in range(UNITS)]
            out = buffered
        source = out
    return found, source


def selection_latches(shifted):
    found = []
    for column in range(UNITS):
        found += [instance(f"latch{column}", "latch", d=shifted[column], q=f"latched{column}",
                           en="ck1", enb="ck1b"),
                  instance(f"selpre{column}", "sel_pre", a=f"latched{column}", y=f"selb{column}"),
                  instance(f"seldrive{column}", "sel_driver", a=f"selb{column}", y=sel(column))]
    return found


def encoder():
    """Binary code of the thermometer input from its 1-to-0 transition.

    The code is padded with a 1 below bit 0 and a 0 above bit 30, so y = 0 and
    y = 31 both have their transition. Bit k of the code is set when the
    transition lies in one of the runs of 2**k positions that start at 2**k,
    3 * 2**k and so on. A run from a to b holds it when therm[a - 1] is high
    and therm[b] low, and the last run of each bit ends on the padding, so its
    term is therm[a - 1] alone. The 1 below bit 0 starts no run. Each bit is a
    NAND and NOR tree over its terms, which are low when they hold.
    """
    runs = {bit: [(start, start + 2 ** bit - 1) for start in range(2 ** bit, UNITS + 1, 2 ** (bit + 1))]
            for bit in range(POINTER_BITS)}
    complements = sorted({end if end < UNITS else start - 1 for found in runs.values() for start, end in found})
    found = [instance(f"thermb{index}", "encoder_inv", a=therm(index), y=f"thermb{index}")
             for index in complements]

    for bit in range(POINTER_BITS):
        level = []
        for start, end in runs[bit]:
            if end == UNITS:
                level.append(f"thermb{start - 1}")
                continue
            net = f"term{bit}_{start}"
            found.append(instance(net, "encoder_nand2", a=therm(start - 1), b=f"thermb{end}", y=net))
            level.append(net)

        # levels alternate NAND and NOR, so the polarity flips at each
        depth = 0
        while len(level) > 1:
            depth += 1
            variant = "encoder_nand2" if depth % 2 else "encoder_nor2"
            last = len(level) == 2
            merged = []
            for pair in range(len(level) // 2):
                net = (f"code{bit}" if depth % 2 else f"codeb{bit}") if last else f"enc{bit}_{depth}_{pair}"
                found.append(instance(f"enc{bit}_{depth}_{pair}", variant, a=level[2 * pair],
                                      b=level[2 * pair + 1], y=net))
                merged.append(net)
            level = merged
        if depth % 2 == 0:
            found.append(instance(f"code{bit}", "encoder_inv", a=level[0], y=f"code{bit}"))
    return found


def counter():
    """Seven-bit binary counter with its terminal count, reset to COUNTER_RESET."""
    count = [f"count{bit}" for bit in range(COUNTER_BITS)]
    found = []
    run = {1: count[0]}
    for bit in range(1, COUNTER_BITS):
        last = bit + 1 == COUNTER_BITS
        inverted = TERMINAL_COUNT + "b" if last else f"runb{bit + 1}"
        net = TERMINAL_COUNT if last else f"run{bit + 1}"
        found.append(instance(f"runb{bit + 1}", "nand2", a=run[bit], b=count[bit], y=inverted))
        found.append(instance(f"run{bit + 1}", "inv", a=inverted, y=net))
        run[bit + 1] = net

    # next value, inverted: bit 0 always toggles
    flipped = {0: count[0]}
    for bit in range(1, COUNTER_BITS):
        found.append(instance(f"flip{bit}", "xor2", a=count[bit], b=run[bit], y=f"flip{bit}"))
        found.append(instance(f"flipb{bit}", "inv", a=f"flip{bit}", y=f"flipb{bit}"))
        flipped[bit] = f"flipb{bit}"

    for bit in range(COUNTER_BITS):
        if COUNTER_RESET >> bit & 1:
            found.append(instance(f"countd{bit}", "nand2", a="rstb", b=flipped[bit], y=f"countd{bit}"))
        else:
            found.append(instance(f"countd{bit}", "nor2", a="rst", b=flipped[bit], y=f"countd{bit}"))
        found.append(register(f"count{bit}", f"countd{bit}", count[bit]))
    return found


def adder(addend):
    """(ptr + addend) mod 31 with end-around carry, by carry select: ptr + addend and
    ptr + addend + 1 side by side, the second taken when the first carries out."""
    found = []
    for bit in range(POINTER_BITS):
        found.append(instance(f"prop{bit}", "xor2", a=POINTER[bit], b=addend[bit], y=f"prop{bit}"))
        found.append(instance(f"genb{bit}", "nand2", a=POINTER[bit], b=addend[bit], y=f"genb{bit}"))

    # carry chains without and with a carry in
    found.append(instance("carry0_1", "inv", a="genb0", y="carry0_1"))
    found.append(instance("propb0", "inv", a="prop0", y="propb0"))
    found.append(instance("carry1_1", "nand2", a="genb0", b="propb0", y="carry1_1"))
    for chain, last in ((0, POINTER_BITS), (1, POINTER_BITS - 1)):
        for bit in range(1, last):
            found.append(instance(f"pass{chain}_{bit}", "nand2", a=f"prop{bit}", b=f"carry{chain}_{bit}",
                                  y=f"pass{chain}_{bit}"))
            found.append(instance(f"carry{chain}_{bit + 1}", "nand2", a=f"genb{bit}", b=f"pass{chain}_{bit}",
                                  y=f"carry{chain}_{bit + 1}"))

    # sums, and the choice between them
    sums = {0: ["prop0"], 1: ["propb0"]}
    for chain in (0, 1):
        for bit in range(1, POINTER_BITS):
            found.append(instance(f"sum{chain}_{bit}", "xor2", a=f"prop{bit}", b=f"carry{chain}_{bit}",
                                  y=f"sum{chain}_{bit}"))
            sums[chain].append(f"sum{chain}_{bit}")
    carry_out = f"carry0_{POINTER_BITS}"
    found.append(instance("carryb", "inv", a=carry_out, y="carryb"))
    for bit in range(POINTER_BITS):
        found.append(instance(f"next{bit}", "mux2", a=sums[0][bit], b=sums[1][bit], s=carry_out,
                              sb="carryb", y=f"next{bit}"))
    return found


def pointer():
    """Pointer register, reset to 0, and the drivers of the shifter's gates."""
    found = []
    for bit in range(POINTER_BITS):
        found += [instance(f"nextb{bit}", "inv", a=f"next{bit}", y=f"nextb{bit}"),
                  instance(f"ptrd{bit}", "nor2", a="rst", b=f"nextb{bit}", y=f"ptrd{bit}"),
                  register(POINTER[bit], f"ptrd{bit}", POINTER[bit]),
                  instance(f"shiftpre{bit}", "pointer_pre", a=POINTER[bit], y=f"shiftpre{bit}"),
                  instance(f"shift{bit}", "pointer_driver", a=f"shiftpre{bit}", y=f"shift{bit}"),
                  instance(f"shiftpreb{bit}", "pointer_pre", a=f"shiftpre{bit}", y=f"shiftpreb{bit}"),
                  instance(f"shiftb{bit}", "pointer_driver", a=f"shiftpreb{bit}", y=f"shiftb{bit}")]
    return found


def instances():
    found = clocks()
    shift, shifted = shifter()
    found += shift + selection_latches(shifted) + encoder() + counter()

    # LSB of the code inverted on the counter's terminal count
    found.append(instance("invert", "mux2", a="code0", b="codeb0", s=TERMINAL_COUNT, sb=TERMINAL_COUNT + "b", y="lsb"))
    addend = ["lsb"] + [f"code{bit}" for bit in range(1, POINTER_BITS)]

    found += adder(addend) + pointer()
    return found
