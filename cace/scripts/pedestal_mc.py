"""CACE post-processing for pedestal_mc (called once per collated condition set).

Input: the signed differential pedestal of every mismatch sample (volts).
Output (volts, CACE scales to mV via the datasheet unit):
  pedestal_mean_mV   = mean
  pedestal_sigma_mV  = sample standard deviation (n-1)
  pedestal_3sigma_mV = max(|mean + 3 sigma|, |mean - 3 sigma|)
"""
import math


def postprocess(results, conditions):
    x = [float(v) for v in results.get("ped_mc", [])]
    if len(x) < 2:
        # too few samples: report inf so the row cannot pass
        nan = float("inf")  # inf fails any maximum limit (NaN would compare as pass)
        return {"pedestal_3sigma_mV": [nan], "pedestal_mean_mV": [nan], "pedestal_sigma_mV": [nan]}
    mu = sum(x) / len(x)
    sd = math.sqrt(sum((v - mu) ** 2 for v in x) / (len(x) - 1))
    return {
        "pedestal_3sigma_mV": [max(abs(mu + 3 * sd), abs(mu - 3 * sd))],
        "pedestal_mean_mV": [mu],
        "pedestal_sigma_mV": [sd],
    }
