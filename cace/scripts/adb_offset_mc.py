"""CACE post-processing for the adb's offset_mc (called once per collated
condition set: all mismatch samples of one PVT point and supply).

Input per sample (V, signed, output-referred: the block's gain is 1):
  vos_az    output offset with the autozero
  vos_noaz  the same sample with the autozero disabled (the OTA's offset
            reaches the output, gamma = 1/(1+mu))
Output (SI; the datasheet units scale them):
  offset_3sigma_mV, offset_noaz_3sigma_mV = max(|mean + 3 sigma|, |mean - 3 sigma|)
  offset_mean_mV, offset_sigma_mV (sample standard deviation, n-1), with autozero
  suppression = offset_3sigma / offset_noaz_3sigma (the spread the autozero
      leaves over the spread without it; a ratio of spreads, not of single
      samples, whose autozero-off offset may sit near zero)
  leak_slope = least-squares slope of vos_az over vos_noaz across the samples:
      the share of the OTA's offset that reaches the autozeroed output (the
      book's mu/(1+mu)^2), as far as the charge-injection spread lets it show
"""
import math

INF = float("inf")


def spread(x):
    mu = sum(x) / len(x)
    sd = math.sqrt(sum((v - mu) ** 2 for v in x) / (len(x) - 1))
    return mu, sd, max(abs(mu + 3 * sd), abs(mu - 3 * sd))


def postprocess(results, conditions):
    a = [float(v) for v in results.get("vos_az", [])]
    b = [float(v) for v in results.get("vos_noaz", [])]
    if len(a) < 2 or len(a) != len(b):
        # too few samples (or a run that lost one of its two values): values
        # no limit can pass (an empty list would leave the row unjudged)
        return {"offset_3sigma_mV": [INF], "offset_mean_mV": [INF], "offset_sigma_mV": [INF],
                "offset_noaz_3sigma_mV": [-INF], "suppression": [INF], "leak_slope": [INF]}
    mu, sd, s3 = spread(a)
    _, sdb, s3b = spread(b)
    mb = sum(b) / len(b)
    sxx = sum((v - mb) ** 2 for v in b)
    slope = sum((v - mb) * (w - mu) for v, w in zip(b, a)) / sxx if sxx > 0 else INF
    return {
        "offset_3sigma_mV": [s3],
        "offset_mean_mV": [mu],
        "offset_sigma_mV": [sd],
        "offset_noaz_3sigma_mV": [s3b],
        "suppression": [s3 / s3b if s3b > 0 else INF],
        "leak_slope": [slope],
    }
