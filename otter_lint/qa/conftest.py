# QA check options

import pytest

from .library import OWN, open_library

# Libraries already loaded, by their options, so that the command and pytest read the files once
LOADED = {}


def pytest_addoption(parser):
    group = parser.getgroup("otter-lint")
    group.addoption("--library", default=OWN, help=f"library to check: {OWN}, or a library of the kit (default: %(default)s)")
    group.addoption("--kit", default=None, help="kit under $PDK_ROOT (default: the template's)")
    group.addoption("--build", default="build", help=f"folder of the built {OWN} files (default: %(default)s)")
    group.addoption("--tap", default=None, help="tap cell of the library (default: the template's or the kit's)")


def options(config):
    return tuple(config.getoption(name) for name in ("library", "kit", "build", "tap"))


def library_of(config):
    key = options(config)
    if key not in LOADED:
        name, kit_name, build, tap = key
        LOADED[key] = open_library(name, kit_name, build, tap=tap)
    return LOADED[key]


def pytest_generate_tests(metafunc):
    if "item" in metafunc.fixturenames:
        metafunc.parametrize("item", metafunc.module.items(library_of(metafunc.config)))


@pytest.fixture(scope="session")
def library(request):
    return library_of(request.config)


def pytest_report_teststatus(report, config):
    # Hide pytest's progress letters; every check prints its own line for each item
    if report.when == "call":
        return report.outcome, "", ""
