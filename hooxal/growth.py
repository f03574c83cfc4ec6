"""The growth bench: the envelope's rate from the start-up operating point against the AC negative resistance."""

from . import admittance, crystal, describing, measure, spice

PERIOD = describing.PERIOD
CYCLES = 300
POINTS_PER_CYCLE = 1000
START_MV = 1.0


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", describing.CODE)))
    esr = crystal.ESR_MAX
    op, y = describing.operating_point(setup, code)
    rneg_ac = admittance.arm_impedance(*y).real
    kick = START_MV * 1e-3 / abs(admittance.xi_per_arm_current(*y))

    stop = CYCLES * PERIOD
    step = PERIOD / POINTS_PER_CYCLE
    deck = setup.preamble("* growth from the start-up operating point") + f"""
{describing.whole_circuit(code)}
Xxtal xo xi crystal esr={esr:g} kick={kick:.6g}
.options method=trap
.save v(xi)
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
run
linearize v(xi)
wrdata growth_tran.txt v(xi)
let ran = 1
print ran
.endc
"""
    spice.run(setup, "growth_tran", deck, ["ran"], minutes=25)
    time, (xi,) = spice.read_table(setup.folder / "growth_tran.txt", 1)
    # the first cycles carry the kick's own transient
    late = time >= 50 * PERIOD
    rate = measure.growth_rate(time[late], xi[late], PERIOD)
    rneg_transient = 2 * crystal.L1 * rate + esr

    print(f"rneg_ac_kohm = {rneg_ac / 1e3:.5g}")
    print(f"rneg_transient_kohm = {rneg_transient / 1e3:.5g}")
    print(f"rneg_difference_pct = {(rneg_transient / rneg_ac - 1) * 100:.4g}")


if __name__ == "__main__":
    spice.command("growth", main)
