"""ngspice's shared library, for a transient that pauses, is read, and goes on in several ways.

A run pauses at a time, is read (wrdata), and goes on in forked copies of this process, each of
which may alter sources first. The copies share the simulated history up to the pause, so runs
that differ only after it cost that part once. Each copy owns its library state from the fork.
"""

from __future__ import annotations

import ctypes
import os

from .bench import BenchError, fatal_line

__all__ = ["Session", "Branch", "LIBRARY"]

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PAUSE_TOL = 1e-15


def pause_reached(t, until):
    """Whether a run that stopped at t reached its pause point (within PAUSE_TOL)."""
    return t is not None and t >= until - PAUSE_TOL


class Session:
    """One circuit at a time in ngspice's shared library, its output written to log. The
    commands of $SPICE_USERINIT_DIR/.spiceinit (the kit's OSDI models, one thread) are given
    first, because the library does not read that file."""

    def __init__(self, log):
        self.log_path = log
        self.log = open(log, "w")
        self.text = []
        self.exited = None
        try:
            self.lib = ctypes.CDLL(LIBRARY)
        except OSError as exc:
            raise BenchError(f"ngspice's shared library {LIBRARY} does not load: {exc}") from None
        self._print = _PRINT(self._out)
        self._exit = _EXIT(self._quit)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.restype = ctypes.c_int
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Init(self._print, self._print, self._exit, None, None, None, None)
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise BenchError("$SPICE_USERINIT_DIR is not set (run through signoff or scripts/devrun)")
        path = os.path.join(folder, ".spiceinit")
        try:
            lines = open(path).read().splitlines()
        except OSError as exc:
            raise BenchError(f"{path}: {exc}") from None
        for line in lines:
            if line.strip() and not line.lstrip().startswith(("*", "#")):
                self.cmd(line.strip())

    def _out(self, line, ident, user):
        text = line.decode(errors="replace")
        for tag in ("stdout ", "stderr "):
            if text.startswith(tag):
                text = text[len(tag):]
        # the progress lines of a long transient say nothing
        if not text.startswith(("tran: ", "Reference value")):
            self.text.append(text)
            self.log.write(text + "\n")
        return 0

    def _quit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _send(self, command):
        self.log.write(f"> {command}\n")
        start = len(self.text)
        rc = self.lib.ngSpice_Command(command.encode())
        self.log.flush()
        return rc, "\n".join(self.text[start:])

    def cmd(self, command):
        """One ngspice command; BenchError when ngspice reports a failure or has quit."""
        rc, text = self._send(command)
        bad = fatal_line(text)
        if rc != 0 or bad or self.exited is not None:
            raise BenchError(f"ngspice: {command!r} failed: {bad or f'return code {rc}'} "
                             f"(see {self.log_path})")

    def now(self):
        """The last simulated time, or None before any transient."""
        info = self.lib.ngGet_Vec_Info(b"time")
        if not info or info.contents.length < 1:
            return None
        return float(info.contents.real[info.contents.length - 1])

    def _advance(self, command, until):
        # a pause reports itself as an interrupted run: only the time reached tells it from a
        # failure
        rc, text = self._send(command)
        t = self.now()
        if self.exited is not None or not pause_reached(t, until):
            reached = "nothing" if t is None else f"{t:.6e} s"
            raise BenchError(f"ngspice: {command!r} reached {reached} of {until:.6e} s: "
                             f"{fatal_line(text) or 'no reason given'} (see {self.log_path})")
        if rc != 0:
            # ngspice can stall on a step of 1e-24 s at the pause point itself; the run has its
            # data up to there, and a further resume fails on its own
            self.log.write(f"# note: {command!r} ended in an error at {t:.9e} s, at its pause "
                           f"point {until:.9e} s: {fatal_line(text) or 'no reason given'}\n")
        self.cmd("delete all")

    def source(self, deck):
        """Load a deck (with no .control section), in place of any circuit loaded before."""
        if self.now() is not None or self.text and "Circuit:" in "\n".join(self.text):
            self.cmd("remcirc")
        self.cmd(f"source {deck}")

    def start(self, step, t_stop, pause, save=()):
        """A transient to t_stop with its largest step `step`, paused just after `pause`;
        save lists the vectors to keep (all when empty)."""
        if save:
            self.cmd("save " + " ".join(save))
        self.cmd(f"stop when time > {pause:.9e}")
        self._advance(f"tran {step:.6e} {t_stop:.6e} 0 {step:.6e}", pause)

    def go_on(self, pause):
        """Continue the paused transient to just after `pause`."""
        self.cmd(f"stop when time > {pause:.9e}")
        self._advance("resume", pause)

    def write(self, path, vectors):
        if os.path.exists(path):
            os.remove(path)
        self.cmd("set wr_singlescale")
        self.cmd("set wr_vecnames")
        self.cmd(f"wrdata {path} {' '.join(vectors)}")
        if not os.path.exists(path):
            raise BenchError(f"ngspice wrote no {path} (see {self.log_path})")

    def close(self):
        self.log.close()


class Branch:
    """A copy of this process that runs work() and exits: 0 when work returned, else 1 with the
    exception's text in err_path. The parent collects it with wait()."""

    def __init__(self, work, err_path):
        self.err_path = err_path
        self.pid = os.fork()
        if self.pid == 0:
            status = 1
            try:
                work()
                status = 0
            except BaseException as exc:  # the copy must never return into the caller's code
                try:
                    with open(err_path, "w") as fh:
                        fh.write(f"{exc}\n")
                except OSError:
                    pass
            finally:
                os._exit(status)

    def wait(self):
        """(None or the copy's failure, its CPU seconds)."""
        _, status, usage = os.wait4(self.pid, 0)
        cpu = usage.ru_utime + usage.ru_stime
        if os.waitstatus_to_exitcode(status) == 0:
            return None, cpu
        try:
            with open(self.err_path) as fh:
                why = fh.read().strip()
        except OSError:
            why = ""
        return why or f"the copy ended with status {os.waitstatus_to_exitcode(status)}", cpu
