import pytest

from kupole.kit import Kit
from kupole.spice import Pool


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def pool(kit, tmp_path_factory):
    with Pool([kit.osdi], [kit.models], workers=2, cache=tmp_path_factory.mktemp("cache")) as pool:
        yield pool
