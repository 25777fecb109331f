"""Stimulus and transient timing of the laser driver's testbenches."""

from dataclasses import dataclass

F1, F2 = 200e6, 210e6
TONE = 200e6
RIPPLE = 10e6
SPURS = (10e6, 190e6, 210e6)
RECORD = 100e-9             # one period of 10 MHz
POINTS = 4096
NOISE_FREQUENCY = 200e6


@dataclass(frozen=True)
class Transient:
    step: float             # largest time step, also the print step
    settle: float           # time before the record starts
    record: float = RECORD

    @property
    def stop(self):
        return self.settle + self.record

    def tokens(self):
        # We store a little more than one period ahead of the record, so that the record
        # can be held against the period before it. ngspice stores its first point a
        # step or so after the start it is given.
        start = max(self.settle - 1.02 * self.record, 0.0)
        return {"TRAN_STEP": f"{self.step:.6g}", "TRAN_STOP": f"{self.stop:.6g}", "TRAN_START": f"{start:.6g}"}


@dataclass(frozen=True)
class Startup:
    ramp: float
    after: float            # simulated time after the ramp ends
    step: float             # largest time step

    def tokens(self):
        return {"RAMP_TIME": f"{self.ramp:.6g}", "TRAN_STOP": f"{self.ramp + self.after:.6g}",
                "TRAN_STEP": f"{self.step / 10:.6g}", "TRAN_MAX": f"{self.step:.6g}"}


# The steps and settling times were chosen against runs at a quarter of the step and
# twice the settling, on a stable copy of the block at tt. The twotone step went from 20 to
# 40 ps to keep CI within the hour: at tt on the sized schematic the IM3 suppression moved by
# 0.08 dB and the swing by less than 1 uA (doc/sizing.rst).
TRANSIENTS = {
    "op": Transient(step=20e-12, settle=40e-9, record=10e-9),
    "twotone": Transient(step=40e-12, settle=200e-9),
    "ripple": Transient(step=40e-12, settle=200e-9),
}
STARTUP = Startup(ramp=1e-6, after=12e-6, step=10e-9)
STARTUP_SLOW = Startup(ramp=1e-3, after=12e-6, step=50e-9)
