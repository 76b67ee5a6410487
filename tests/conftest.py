import shutil

import pytest


def pytest_runtest_setup(item):
    for tool in ("ngspice", "magic"):
        if item.get_closest_marker(tool) and shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
