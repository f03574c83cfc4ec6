"""The model command bench: the XI amplitude where the core's negative resistance under the regulator falls to the ESR."""

from . import crystal, describing, spice


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", describing.CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_MAX))
    solution = describing.solve(setup, code, esr)

    print(f"iref_na = {solution.op['iref_na']:.5g}")
    print(f"startup_rneg_kohm = {solution.startup_rneg / 1e3:.5g}")
    if solution.rows:
        print(f"vbcore_v = {solution.at('vbcore', 1):.5g}")
        print(f"gm_us = {solution.at('gm', 2) * 1e6:.5g}")
    print(f"xi_amplitude_mv = {solution.amplitude * 1e3:.5g}")


if __name__ == "__main__":
    spice.command("model", main)
