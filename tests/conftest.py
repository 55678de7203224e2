import pytest

from nascol import lookup, tables


# Loading the built tables takes about 15 s, so every test that reads them shares one copy.
@pytest.fixture(scope="session")
def built():
    assert (tables.DEFAULT_FOLDER / "i0.parquet").is_file(), f"{tables.DEFAULT_FOLDER} is missing, run make tables first"
    return lookup.Tables(tables.DEFAULT_FOLDER)
