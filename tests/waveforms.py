# Piecewise-linear test waveforms, written as ngspice wrdata files or held as columns
def sample(points, time):
    """Value of the piecewise-linear signal given by (time, value) corner points at time."""
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def corner_times(signals, end):
    """Every corner of every signal up to end, so that linear interpolation between them is exact."""
    return sorted({0.0, end} | {t for points in signals.values() for t, _ in points if 0.0 <= t <= end})


def write(path, end, signals):
    """Write a wrdata-style file sampled at every corner of every signal."""
    times = corner_times(signals, end)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *signals]) + "\n")
        for time in times:
            row = [time] + [sample(points, time) for points in signals.values()]
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)
