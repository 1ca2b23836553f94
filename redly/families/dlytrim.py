"""Trim-coded delay cells: redly_sc7__dlytrim<B>_<D>, B trim bits, drive D.

A runs through four inverters; the nodes after the first two (n1, n2) each
carry a bank of switched pfet capacitors (trimchain.py), bit k owning 2^k
units of W 0.79 L 0.15 um per bank.  Code k adds k units per bank, so the
delay rises strictly with the code and every LSB is the same pair of devices.

Layout: inv1 | bank n1 | inv2 | bank n2 | inv3 | output inverter (D fingers).
"""
from .. import template as T
from ..cell import CellSpec
from . import trimchain as tc

W_N1, W_P1 = 0.42, 0.63           # inv1 and inv2: equal, for equal steps
W_N, W_P = 0.52, 0.79             # inv3 and the output fingers
UNIT_W, UNIT_L = 0.79, 0.15       # one capacitor unit: a full-height pfet finger
HOP_Y = {0: T.pin_y(2), 1: T.pin_y(4), 2: T.pin_y(5)}    # met1 tracks of the hops (none at 1.19)

NOTES = (
    "Delay element: a switched MOS-capacitor load, chosen over a starved stage or a selected "
    "path.  Each trim bit k owns 2^k identical pfet capacitor units (W 0.79 L 0.15 um) on each "
    "of two internal nodes that swing in opposite directions; a unit loads its node only when "
    "its trim pin is high.  So every LSB is the same pair of devices (strict monotonicity at "
    "every corner and a DNL set by unit matching alone), each edge of A meets one rising and "
    "one falling loaded node (equal rise and fall steps), the trim pins drive no gate and need "
    "no inverter per bit, and a disabled unit costs only its overlap capacitance.  The trim "
    "pins are static: change them while A is quiet.")


def draw(spec: CellSpec):
    bits, drive = spec.params["bits"], spec.drive
    # which pin drives weight k (the identity; a damaged copy may swap two)
    wiring = spec.params.get("wiring", {})
    pin = lambda k: f"T{wiring.get(k, k)}"
    rows = tc.Rows()
    rows.add(*tc.inverter("A", "n1", W_N1, W_P1, pin_lo=T.UNDER_PIN_P_CT_BOT))
    rows.gap()
    rows.add(*tc.bank(bits, "n1", pin, UNIT_W, UNIT_L))
    rows.gap()
    rows.add(*tc.inverter("n1", "n2", W_N1, W_P1))
    rows.gap()
    rows.add(*tc.bank(bits, "n2", pin, UNIT_W, UNIT_L))
    rows.gap()
    # one inv3 finger drives even four output fingers at FO4, and keeps the
    # cells under 15 um (LU.2/LU.3 between two of them in a row)
    rows.add(*tc.inverter("n2", "n3", W_N, W_P))
    rows.gap()
    start = len(rows.n)
    rows.add(*tc.inverter("n3", "X", W_N, W_P, fingers=drive))
    tc.align(rows, start + 2, start)     # the first X column on the pin grid
    cv, xs = tc.canvas(spec, rows)

    pad = cv.polycontact("A", xs[0], pin_high=True)
    cv.polybar("A", xs[0], xs[1] + T.MIN_L / 2)
    cv.pin("A", "INPUT", pad)
    tc.node(cv, rows, "n1", wide=False)
    tc.node(cv, rows, "n2", wide=False)
    tc.node(cv, rows, "n3", wide=True)
    outs = tc.outputs(cv, rows, "X")
    cv.pin("X", "OUTPUT", outs[0])
    tc.trim_pins(cv, rows, bits, pin, HOP_Y)
    return cv


def specs():
    for bits in (1, 2, 3):
        for d in (1, 2, 4):
            yield CellSpec(f"dlytrim{bits}", d, draw, function={"X": "A"},
                           inputs=("A",) + tuple(f"T{k}" for k in range(bits)), outputs=("X",),
                           description=f"Trim-coded delay, {bits}-bit binary code T{bits - 1}..T0, drive {d}",
                           params=dict(bits=bits, settle=1.2), notes=NOTES)
