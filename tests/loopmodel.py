"""What Tian's probe reads on a loop of known gain, for the tests."""


def probe_readings(forward, left, right):
    """(V1, I1, V2, I2) of the probe runs on a loop with driver gain -forward, driver impedance left and load right.

    Run 1 drives the series source 'vprobe R L': V(R) = V(L) + 1, V(L) = -forward V(R) - left I, V(R) = right I,
    with the current counted from R to L as ngspice does. Run 2 drives 1 A into R.
    The loop gain with its loading is forward * right / (right + left).
    """
    current_lr = 1 / (right + forward * right + left)
    voltage_2 = left / (1 + forward + left / right)
    return right * current_lr, -current_lr, voltage_2, -(voltage_2 / right - 1)
