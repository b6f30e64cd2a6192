import sys
import tomllib


def bench_names(path, corners=True):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    return [bench["name"] for bench in config.get("bench", []) if ("no_corners" not in bench) == corners]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[1:] not in ([], ["--no-corners"]):
        print("usage: python3 -m hibmon.benches CONFIG.toml [--no-corners]", file=sys.stderr)
        return 2
    print(" ".join(bench_names(argv[0], corners=len(argv) == 1)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
