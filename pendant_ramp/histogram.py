import numpy as np

from pendant_ramp import model

# calibration from reset, with the charging current off either way
CALIBRATION_PERIODS = 1024
SEED = 1
CURRENTS = {"high": 1.35, "low": 0.65}
WINDOWS_MV = (15, 8)

# the histogram test's record: an ideal 10-bit adc, 64261 samples at 1 MHz over 643 coherent periods
ADC_LOW = 0.30
ADC_HIGH = 1.20
ADC_BITS = 10
ADC_SAMPLES = 64261
ADC_RATE = 1e6
ADC_PERIODS = 643

# hold raised once ready is seen; the synchroniser and the period rule make the next period the first held one
HOLD_FROM = model.READY_PERIOD + 1


def coherent(p):
    """The loop on the clock that puts exactly the record's periods into the record."""
    return model.coherent(p, ADC_PERIODS, ADC_SAMPLES, ADC_RATE)


def held_record(p):
    """Calibration from reset, hold raised at ready, then the record; the clock already coherent."""
    p = coherent(p)
    record = model.from_reset(p, HOLD_FROM + ADC_PERIODS, SEED, hold_from=HOLD_FROM)
    return p, record.tail(HOLD_FROM)


def running_record(p):
    """The same record taken with the loop running, long after ready."""
    p = coherent(p)
    record = model.from_reset(p, CALIBRATION_PERIODS + ADC_PERIODS + 1, SEED)
    return p, record.tail(CALIBRATION_PERIODS)


def dnl(p, record):
    """DNL of the record's histogram in LSB, with its first and last code."""
    values = model.adc_record(p, record, ADC_SAMPLES, ADC_RATE)
    return model.histogram_dnl(values, ADC_LOW, ADC_HIGH, ADC_BITS)


def worst(values):
    return float(np.max(np.abs(values)))
