# ============================================================================
# sampling.py  --  clock edges and sampled codes
# ============================================================================

import numpy as np


def edges(time, wave, level, rising=True):
    """Times where the wave crosses the level in one direction, by linear
    interpolation between points."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave > level
    if rising:
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[where]) / (wave[where + 1] - wave[where])
    return time[where] + share * (time[where + 1] - time[where])


def sample(time, wave, instants):
    """The wave at the given instants; each must lie inside the record."""
    time, instants = np.asarray(time, float), np.asarray(instants, float)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the record")
    return np.interp(instants, time, wave)


def bits_to_codes(bit_waves, level):
    """Unsigned codes from logic waveforms, least significant bit first."""
    codes = np.zeros(len(bit_waves[0]), dtype=int)
    for weight, wave in enumerate(bit_waves):
        codes += (np.asarray(wave) > level).astype(int) << weight
    return codes


def codes_at(record, names, instants, level):
    """Unsigned codes of the logic waveforms `names` (least significant bit
    first) of a record, read at the given instants."""
    return bits_to_codes([sample(record["time"], record[name], instants) for name in names], level)
