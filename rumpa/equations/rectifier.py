from rumpa.errors import RumpaError


def stage_efficiency(rectified, drop):
    """Share of a stage's charging voltage that reaches its output, V_rect / (V_rect + 2 V_D)."""
    if rectified <= 0 or drop < 0:
        raise RumpaError(f"a stage needs a positive rectified voltage and a drop of at least zero, not {rectified}, {drop}")
    return rectified / (rectified + 2 * drop)


def rectified_voltage(vpeak, drop):
    """Voltage that one full-wave stage adds, 2 (V_peak - V_D)."""
    return 2 * (vpeak - drop)
