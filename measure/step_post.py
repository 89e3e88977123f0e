"""step bench figures"""

from ambgmc_measure import context, overshoot_pct, read_numbers, read_tran, run_post, settling_ns

SETTLING_FRACTION = 0.01


def measure(folder):
    (t_step,) = read_numbers(folder / "step_time.txt", 1)

    # measure step overshoot and settling
    print("step_post: differential step")
    t, v = read_tran(folder / "step.txt", "vout")
    with context("step.txt"):
        overshoot = overshoot_pct(t, v, t_step)
        settling = settling_ns(t, v, t_step, SETTLING_FRACTION)

    # measure settling of the full-swing step
    print("step_post: full-swing step")
    t, v = read_tran(folder / "step_centered.txt", "vout")
    with context("step_centered.txt"):
        settling_centered = settling_ns(t, v, t_step, SETTLING_FRACTION)

    return [
        ("overshoot_pct", overshoot),
        ("settling_ns", settling),
        ("settling_centered_ns", settling_centered),
    ]


if __name__ == "__main__":
    run_post(measure)
