#!/usr/bin/env python3

import math
import re
import statistics
import sys
from pathlib import Path

TERMS = ("term_divider_mv", "term_compensation_mv", "term_ib_mv", "term_input_mv",
         "term_pair_mv", "term_ref_tap_mv", "term_follower_mv")
RATIOS = ("error_divider_n_pct", "error_divider_p_pct", "error_divider_pct",
          "error_compensation_p_pct", "error_compensation_n_pct", "error_compensation_pct",
          "error_ib_p_pct", "error_ib_n_pct", "error_ib_pct", "error_follower_current_pct")
REQUIRED = TERMS + RATIOS + ("baseline_v", "baseline_dev_mv")

# the terms must add up to every sample's deviation within this share of
# the baseline's sigma
CLOSURE_PCT = 10.0

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NOTE = re.compile(r"^the power-up with steps of \S+ left ")


class SummaryError(Exception):
    pass


def read_sample(path):
    """Every figure of one sample's log; a line that is neither a figure nor a power-up note fails."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"missing log {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or NOTE.match(line):
            continue
        found = FIGURE.match(line)
        if not found:
            raise SummaryError(f"{path}:{number}: unparsed line {line!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{path}:{number}: {name} is no number: {text!r}")
        if not math.isfinite(value):
            raise SummaryError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise SummaryError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    return figures


def sample_logs(arguments):
    """The logs named, and under a folder every sample's command.log in the order of its number."""
    logs = []
    for argument in map(Path, arguments):
        if argument.is_dir():
            found = sorted(argument.glob("*/command.log"),
                           key=lambda log: [int(part) if part.isdigit() else part
                                            for part in re.split(r"(\d+)", log.parent.name)])
            if not found:
                raise SummaryError(f"no sample logs under {argument}")
            logs += found
        else:
            logs.append(argument)
    return logs


def summarize(samples):
    """Mean, sigma and share of each term, their root-sum-square, the baseline's sigma and the closure.

    A term's share is its covariance with the sum of the terms over the sum's
    variance, so the shares add up to 100 % where the terms are correlated too."""
    if len(samples) < 2:
        raise SummaryError(f"{len(samples)} sample, and a sigma needs two or more")
    sums = [sum(sample[name] for name in TERMS) for sample in samples]
    spread = statistics.variance(sums)
    terms = {}
    for name in TERMS:
        values = [sample[name] for sample in samples]
        share = 100 * statistics.covariance(values, sums) / spread if spread else math.nan
        terms[name] = (statistics.fmean(values), statistics.stdev(values), share)
    ratios = {name: statistics.stdev([sample[name] for sample in samples]) for name in RATIOS}
    baseline_sigma_mv = 1e3 * statistics.stdev([sample["baseline_v"] for sample in samples])
    residuals = [sample["baseline_dev_mv"] - total for sample, total in zip(samples, sums)]
    worst = max(range(len(samples)), key=lambda index: abs(residuals[index]))
    return {
        "terms": terms,
        "ratios": ratios,
        "rss_mv": math.sqrt(sum(sigma ** 2 for _, sigma, _ in terms.values())),
        "sum_sigma_mv": statistics.stdev(sums),
        "baseline_sigma_mv": baseline_sigma_mv,
        "baseline_mean_v": statistics.fmean(sample["baseline_v"] for sample in samples),
        "residual_worst_mv": residuals[worst],
        "residual_worst_sample": worst,
        "closure_pct": 100 * abs(residuals[worst]) / baseline_sigma_mv if baseline_sigma_mv else math.inf,
        "largest": max(terms, key=lambda name: terms[name][1]),
    }


def report(summary, logs):
    lines = [f"samples = {len(logs)}", "", f"{'term':<24}{'mean_mv':>10}{'sigma_mv':>10}{'share_pct':>11}"]
    for name, (mean, sigma, share) in summary["terms"].items():
        lines.append(f"{name:<24}{mean:>10.3f}{sigma:>10.3f}{share:>11.1f}")
    lines += ["", f"{'ratio error':<28}{'sigma_pct':>10}"]
    for name, sigma in summary["ratios"].items():
        lines.append(f"{name:<28}{sigma:>10.3f}")
    lines += ["",
              f"rss_mv = {summary['rss_mv']:.3f}",
              f"sum_sigma_mv = {summary['sum_sigma_mv']:.3f}",
              f"baseline_mean_v = {summary['baseline_mean_v']:.5f}",
              f"baseline_sigma_mv = {summary['baseline_sigma_mv']:.3f}",
              f"residual_worst_mv = {summary['residual_worst_mv']:.4f}",
              f"closure_pct = {summary['closure_pct']:.2f}",
              f"largest = {summary['largest']}"]
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        raise SummaryError("usage: baseline_terms.py RUN_FOLDER|LOG...")
    logs = sample_logs(arguments)
    summary = summarize([read_sample(log) for log in logs])
    print(report(summary, logs))
    if summary["closure_pct"] > CLOSURE_PCT:
        worst = logs[summary["residual_worst_sample"]]
        raise SummaryError(f"the terms miss the deviation of {worst} by {summary['residual_worst_mv']:.3f} mV, "
                           f"{summary['closure_pct']:.1f} % of the baseline's sigma")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SummaryError as error:
        print(f"baseline terms: {error}", file=sys.stderr)
        sys.exit(1)
