import pytest

from model import run


# the model built once a test module, with each simulator
@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    return run.build(str(tmp_path_factory.mktemp("verilator")), "verilator")


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    return run.build(str(tmp_path_factory.mktemp("icarus")), "icarus")
