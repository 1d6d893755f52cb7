import argparse


class Parser(argparse.ArgumentParser):
    """Usage errors in one line, without the usage text."""

    def __init__(self, name, **options):
        super().__init__(prog=f"python3 -m {name}", **options)
        self.name = name

    def error(self, message):
        raise SystemExit(f"{self.name}: {message}")
