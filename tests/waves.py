def ramp(times, start, duration, low, high):
    """A straight ramp from low to high over [start, start + duration], sampled at times."""
    def level(moment):
        if moment <= start:
            return low
        if moment >= start + duration:
            return high
        return low + (high - low) * (moment - start) / duration
    return [level(moment) for moment in times]
