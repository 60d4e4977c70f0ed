# Sample standard deviation of each collated figure, for rows judged on a sigma
import math
import statistics


def postprocess(results, conditions):
    sigmas = {}
    for name, values in results.items():
        if len(values) < 2:
            raise ValueError(f"{name} has {len(values)} samples, too few for a sigma")
        if any(not math.isfinite(value) for value in values):
            raise ValueError(f"{name} has a sample that is not a number")
        sigmas[f"{name}_sigma"] = [statistics.stdev(values)]
    return sigmas
