"""Write copies of the sign-off configurations with RC extraction on every drawn cell.

The copies go to build/rc/NAME_rc.toml under their own names, so their runs land in
build/signoff/NAME_rc and leave the sign-off runs alone. Capacitance-only extraction stays the
sign-off setting; these copies are for the record in doc/rc.rst.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


def rc_copy(text, name):
    """The configuration text with parasitics = "rc" beside every layout key, named NAME."""
    config = tomllib.loads(text)
    if "parasitics" in text:
        raise ConfigError("already sets parasitics")
    if "name" in config:
        raise ConfigError("sets its own name")
    lines = text.splitlines()
    layouts = [index for index, line in enumerate(lines) if re.match(r'\s*layout\s*=', line)]
    if not layouts:
        raise ConfigError("has no drawn cell")
    for index in reversed(layouts):
        lines.insert(index + 1, 'parasitics = "rc"')
    # a top-level key must come before the first table
    first_table = next(index for index, line in enumerate(lines) if line.lstrip().startswith("["))
    lines.insert(first_table, f'name = "{name}"\n')
    copy = "\n".join(lines) + "\n"
    tomllib.loads(copy)
    return copy


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="+", type=Path, help="signoff/NAME.toml files")
    parser.add_argument("--out", type=Path, default=Path("build/rc"))
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    for config in arguments.configs:
        name = f"{config.stem}_rc"
        try:
            copy = rc_copy(config.read_text(), name)
        except (ConfigError, tomllib.TOMLDecodeError, OSError) as error:
            print(f"rc_configs: {config}: {error}", file=sys.stderr)
            return 1
        (arguments.out / f"{name}.toml").write_text(copy)
        print(arguments.out / f"{name}.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
