"""step bench figures"""

from ambgmc_measure import context, overshoot_pct, read_numbers, read_tran, recovery_ns, run_post

BAND = 10e-3


def measure(folder):

    # measure step overshoot
    print("step_post: differential step")
    t, v = read_tran(folder / "step.txt", "vout")
    (t_step,) = read_numbers(folder / "step_time.txt", 1)
    with context("step.txt"):
        overshoot = overshoot_pct(t, v, t_step)

    # measure code change recovery
    print("step_post: code change")
    t, v = read_tran(folder / "codechange.txt", "vocm")
    (t_change,) = read_numbers(folder / "codechange_time.txt", 1)
    with context("codechange.txt"):
        recovery = recovery_ns(t, v, t_change, BAND)

    return [("overshoot_pct", overshoot), ("recovery_ns", recovery)]


if __name__ == "__main__":
    run_post(measure)
