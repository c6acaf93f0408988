"""Measurements on ngspice waveforms and logs for newtxpll benches (numpy only).

wave: reading wrdata records, crossings, frequency, phase error, band overlap, power, Kvco, duty.
figures: peaks, edge times, spreads, the pump's currents, the div4 quadrature check.
spice: values from an ngspice log, a header at another temperature, one device of a subcircuit.
bench: a command bench's environment, its decks run side by side, its exit on failure.
lock: the loop bench's lock vctrl, paired errors, cycles a feedback period, the first comparison,
the release edge, the reference delay and the correction of a lag and lead pair.
pump: the PFD's pulse widths, where a switch pair's drive crosses, the pump's net charge a cycle,
its zero by interpolation, its sign.
"""

from . import wave
from .figures import __all__ as _figures_all
from .figures import *  # noqa: F401,F403
from .lock import __all__ as _lock_all
from .lock import *  # noqa: F401,F403
from .pump import __all__ as _pump_all
from .pump import *  # noqa: F401,F403
from .spice import __all__ as _spice_all
from .spice import *  # noqa: F401,F403
from .wave import *  # noqa: F401,F403

__all__ = (list(wave.__all__) + list(_figures_all) + list(_spice_all) + list(_lock_all)
           + list(_pump_all))
