"""Log lines that void an ngspice run"""

from angcsa.spice import voiding_line

CONVERGED_BY_TRUE_GMIN = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

TRUE_GMIN_FAILED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""


def test_true_gmin_after_dynamic_gmin_keeps_the_run():
    assert voiding_line(CONVERGED_BY_TRUE_GMIN) is None


def test_failed_true_gmin_voids_the_run():
    assert voiding_line(TRUE_GMIN_FAILED) == "Warning: True gmin stepping failed"


def test_source_stepping_failure_voids_the_run():
    assert voiding_line("Warning: source stepping failed\n") == "Warning: source stepping failed"


def test_error_line_voids_the_run():
    assert voiding_line("Error: unknown subckt: trim_res\n").startswith("Error")
