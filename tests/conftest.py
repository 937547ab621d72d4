import pytest


def pytest_addoption(parser):
    parser.addoption("--built", action="store_true",
                     help="also check what make has built (make test runs this after make)")


def pytest_configure(config):
    config.addinivalue_line("markers", "built: checks files under build/, run with --built after make")


def pytest_collection_modifyitems(config, items):
    if config.getoption("--built"):
        return
    later = pytest.mark.skip(reason="needs the build, run by make test after make (pytest --built)")
    for item in items:
        if "built" in item.keywords:
            item.add_marker(later)
