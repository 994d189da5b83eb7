# ------------------------------------------------------------------------------
# model_bench.py    channel model against the transistor chain
# ------------------------------------------------------------------------------
"""Command bench `model`: block simulations at the corner, the model's f0
over the codes, then the transistor chain's own trim search.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import dataclasses
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks  # noqa: E402
import gatwake_model as model  # noqa: E402


def parameters(figures, stages, corner, source):
    """Model parameters from the pairs' printout and, per range, the
    integrator, core and preamplifier runs at that range's best code."""
    def per_range(key):
        return {tag: stages[tag][key] for tag in stages}

    return model.Parameters(
        corner=corner, source=source,
        g2=[figures[f"g_core_g2_{code}"] for code in blocks.CODES],
        g4=[figures[f"g_core_g4_{code}"] for code in blocks.CODES],
        c_bp=per_range("c_bp"), c_lp=per_range("c_lp"), core_q=per_range("core_q"),
        core_gain=per_range("core_gain"), amp_gain=per_range("amp_gain"))


def main():
    environment = blocks.command_environment("model")
    if environment is None:
        return 2
    header, netlist, folder = environment
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    try:
        figures = blocks.conductances(folder, header, netlist)
        chain = {tag: blocks.chain_search(folder, tag, header, netlist) for tag in model.TARGETS}
        stages = {tag: blocks.integrators(folder, header, netlist, int(round(chain[tag]["code"])),
                                          tag, target, figures)
                  for tag, target in model.TARGETS.items()}
        params = parameters(figures, stages, corner, "model")
    except (blocks.SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    core = blocks.core_origin(netlist)
    params.source = f"model, from blocks with the {core} core"
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(params), indent=1))
    print(f"model figures from block simulations at {corner}; transistor chain with the {core} core")
    for tag in model.TARGETS:
        print(f"c_bp_{tag}_pf = {params.c_bp[tag] * 1e12:.4f}")
        print(f"c_lp_{tag}_pf = {params.c_lp[tag] * 1e12:.4f}")
    for tag in model.TARGETS:
        code = int(round(chain[tag]["code"]))
        f0_model = model.centre_frequency(params, code, tag)
        f0_chain = chain[tag]["f0_hz"]
        error = 100 * abs(f0_model - f0_chain) / f0_chain
        print(f"code_{tag} = {code}")
        print(f"f0_model_{tag}_hz = {f0_model:.1f}")
        print(f"f0_chain_{tag}_hz = {f0_chain:.1f}")
        print(f"f0_error_{tag}_pct = {error:.3f}")
        print(f"q_model_{tag} = {model.quality_factor(params, tag):.3f}")
        print(f"q_chain_{tag} = {chain[tag]['q']:.3f}")
        print(f"gain_model_{tag} = {model.centre_gain(params, tag):.2f}")
        print(f"gain_chain_{tag} = {chain[tag]['gain_vv']:.2f}")
        print(f"model_code_{tag} = {model.best_code(params, tag)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
