import pytest


# Under --dist loadgroup every ungrouped test is a unit of its own, so the users of a module fixture would be spread
# over the workers and each worker would set the fixture up again (the kit's deck on the template's dummy cells takes
# two minutes). They are grouped by module before xdist reads the groups.
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    for item in items:
        if item.get_closest_marker("xdist_group"):
            continue
        info = getattr(item, "_fixtureinfo", None)
        if info and any(definitions[-1].scope == "module" for definitions in info.name2fixturedefs.values()):
            item.add_marker(pytest.mark.xdist_group(item.path.stem))
