# Running ngspice from the project's command benches
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

# A transient that stops inside a .control script need not change ngspice's exit status, so the log is read
# for these marks as well, and check_end compares the waveform's end with the transient's
FAILURE_MARKS = ("aborted", "timestep too small")


class RunError(Exception):
    pass


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this bench through signoff")
    return value


def run_ngspice(deck, folder, log, timeout=None):
    """Run a deck in batch mode and fail on a non-zero exit, an error in its log or a run past timeout (s)."""
    path = os.path.join(folder, log)
    with open(path, "w") as handle:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout).returncode
        except FileNotFoundError:
            raise RunError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise RunError(f"{deck}: ngspice ran past {timeout} s, see {log}") from None
    with open(path) as handle:
        failures = [line.strip() for line in handle
                    if line.lower().lstrip().startswith("error")
                    or any(mark in line.lower() for mark in FAILURE_MARKS)]
    if status != 0 or failures:
        raise RunError(f"{deck}: ngspice failed (exit {status}), see {log}\n" + "\n".join(failures[:5]))


def check_end(wave, stop, name):
    """Fail where a waveform stops short of the end of its transient (s)."""
    if not wave["time"] or wave["time"][-1] < stop * (1 - 1e-6):
        end = wave["time"][-1] * 1e6 if wave["time"] else 0.0
        raise RunError(f"{name}: the run ends at {end:.3f} us of {stop * 1e6:.3f} us")


def run_decks(folder, decks, timeout=None, workers=None):
    """Run independent decks side by side, each in its own subfolder, one ngspice thread each.

    decks maps a name to a deck's text; each is written as NAME/NAME.sp with its log NAME/NAME.log, and its
    wrdata files land in NAME/. Returns the subfolder of each name. Every run is waited for, and the first
    failure is raised after all have ended.
    """
    folders = {}
    for name, text in decks.items():
        path = os.path.join(folder, name)
        os.makedirs(path, exist_ok=True)
        with open(os.path.join(path, f"{name}.sp"), "w") as handle:
            handle.write(text)
        folders[name] = path
    count = workers or min(len(decks), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=max(count, 1)) as pool:
        futures = {name: pool.submit(run_ngspice, f"{name}.sp", path, f"{name}.log", timeout)
                   for name, path in folders.items()}
    failures = []
    for name, future in futures.items():
        try:
            future.result()
        except RunError as error:
            failures.append(str(error))
    if failures:
        raise RunError("\n".join(failures))
    return folders
