# ==============================================================================
# circuit.py  ladder, block and corner records of the model
# ==============================================================================

from dataclasses import dataclass, field

PHASES = ("p1", "p2")
SIGNALS = ("vin", "v1", "v2", "v3")


class ModelError(Exception):
    pass


def other(phase):
    if phase not in PHASES:
        raise ModelError(f"unknown phase {phase!r}")
    return "p2" if phase == "p1" else "p1"

# ------------------------------------------------------------------------------
# Switched-capacitor network, one side of the differential circuit
# ------------------------------------------------------------------------------
# Signals are differential voltages about vcm. A branch's left plate sees its
# source in phase `sample` and vcm in the other phase. Its right plate is on
# the summing node in phase `deliver` and on vcm in the other. sign is +1 when
# the positive-side capacitor sees the positive source net and delivers to the
# summing node whose integrating capacitor drives the positive output.


@dataclass(frozen=True)
class Branch:
    name: str
    farad: float
    source: str
    sign: int
    sample: str
    deliver: str

    def __post_init__(self):
        if self.source not in SIGNALS:
            raise ModelError(f"{self.name}: unknown source {self.source!r}")
        if self.sign not in (1, -1):
            raise ModelError(f"{self.name}: sign must be +1 or -1")
        other(self.sample)
        other(self.deliver)
        if self.farad <= 0:
            raise ModelError(f"{self.name}: capacitance must be positive")


@dataclass(frozen=True)
class Integrator:
    name: str
    output: str
    ci: float
    deliver: str
    summing: float
    branches: tuple
    ota: str

    def __post_init__(self):
        if self.output not in SIGNALS[1:]:
            raise ModelError(f"{self.name}: unknown output {self.output!r}")
        other(self.deliver)
        if self.ci <= 0 or self.summing < 0:
            raise ModelError(f"{self.name}: capacitances must be positive")
        for branch in self.branches:
            if branch.deliver != self.deliver:
                raise ModelError(f"{self.name}: {branch.name} delivers in {branch.deliver}, "
                                 f"the integrator in {self.deliver}")

# ------------------------------------------------------------------------------
# Block runs of one OTA in its integrator, at one corner
# ------------------------------------------------------------------------------
# error: summing-node differential error against output differential,
# e(vo) = error1 vo + error3 vo^3 (error1 = 1 / A0). crossover_hz: loop-gain
# crossover in each phase, under the integrator's own load and feedback.
# noise: input-referred differential density, white_v2hz plus a flicker term
# flicker_v2 / f.


@dataclass(frozen=True)
class Ota:
    name: str
    error1: float
    error3: float
    crossover_hz: dict
    slew_v_us: float
    white_v2hz: float
    flicker_v2: float
    swing_v: float = 0.0

    @property
    def gain_db(self):
        import math
        return -20 * math.log10(self.error1)


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: float
    fclk: float
    settle_s: float
    mim_scale: float = 1.0
    extra: dict = field(default_factory=dict)
