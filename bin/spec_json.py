#!/usr/bin/env python3
import json
import os
import sys
import tempfile
import tomllib


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: spec_json.py LIMITS.toml SPEC.json")
    source, target = sys.argv[1:]

    try:
        with open(source, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        sys.exit(f"{source}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        sys.exit(f"{source}: {error}")

    spec = {}
    for key, table in (("kit", "kit"), ("kind", "kind"), ("corners", "corner"), ("specs", "spec")):
        if table not in limits:
            sys.exit(f"{source}: no {table}")
        spec[key] = limits[table]

    folder = os.path.dirname(os.path.abspath(target))
    try:
        os.makedirs(folder, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=folder, suffix=".part", delete=False) as handle:
            json.dump(spec, handle, indent=1, default=str)
            handle.write("\n")
        os.chmod(handle.name, 0o644)
        os.replace(handle.name, target)
    except OSError as error:
        sys.exit(f"{target}: {error.strerror}")


main()
