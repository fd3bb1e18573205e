"""Model figures from a parameter file"""

import argparse
import sys

import numpy as np

from model import chain, leakage, params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    parser.add_argument("parameters", help="parameter file written by benches/model.py")
    parser.add_argument("--population", type=int, default=10000, help="mismatch draws")
    parser.add_argument("--seed", type=int, default=1, help="seed of the population")
    parser.add_argument("--csv", help="write the first draws here: residual against leakage")
    parser.add_argument("--rows", type=int, default=400, help="draws written to --csv")
    options = parser.parse_args(argv)
    if options.population < 1:
        parser.error("--population must be at least 1")
    try:
        p = params.read(options.parameters)
    except params.ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in figures(p, options.population, options.seed, options.csv, options.rows):
        print(line)
    return 0


def figures(p, count, seed, csv=None, rows=400):
    """The model's figures as 'name = value' lines."""
    print(f"model: chain at {p['vdd']:.2f} V, {p['temp']:g} C", file=sys.stderr, flush=True)
    lines = [f"cg_db = {chain.conversion_gain_db(p, 3):.4f}"]
    lines += [f"step_db = {step:.4f}" for step in chain.steps_db(p)]
    lines += [f"step_error_db = {error:.4f}" for error in chain.step_errors_db(p)]
    lines += [f"leak_mv_per_mv = {chain.leak_per_residual(p):.4f}",
              f"leak_1mv_dbm = {float(chain.lo_dbm(chain.lo_phasor(p, 1e-3 * p['gm3'], 0))):.2f}",
              f"direct_dbm = {float(chain.lo_dbm(complex(p['vd_re'], p['vd_im']))):.2f}",
              f"noise_dbm_hz = {chain.noise_floor_dbm_hz(p):.2f}"]
    print("model: the noise floor is an estimate from .noise of the V-to-I stage through the "
          "chain; ngspice has no periodic noise analysis", file=sys.stderr, flush=True)
    print(f"model: leakage population of {count} draws, seed {seed}", file=sys.stderr, flush=True)
    drawn = leakage.population(p, count, seed)
    lines += [f"yield_pct = {leakage.yield_pct(drawn['leak_dbm']):.3f}",
              f"population = {count}",
              f"seed = {seed}",
              f"residual_worst_mv = {1e3 * np.max(np.abs(drawn['residual_v'])):.4f}",
              f"leak_worst_dbm = {np.max(drawn['leak_dbm']):.2f}"]
    if csv:
        with open(csv, "w") as out:
            out.write("offset_mv,code,residual_mv,leak_dbm\n")
            for k in range(min(rows, count)):
                out.write(f"{1e3 * drawn['offset_v'][k]:.4f},{drawn['code'][k]},"
                          f"{1e3 * drawn['residual_v'][k]:.5f},{drawn['leak_dbm'][k]:.3f}\n")
    return lines


if __name__ == "__main__":
    sys.exit(main())
