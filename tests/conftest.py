"""Test markers of the SABRIT project"""


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: builds and extracts a layout, about a minute")
