import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCE = Path("rtl/trim_register.v")
FOLDER = Path("build/cosim")
PORT = re.compile(r"VL_DATA\((\d+),(\w+),(\d+),(\d+)\)")


class CosimError(RuntimeError):
    pass


def library(folder=FOLDER, source=SOURCE):
    """The shared library that vlnggen builds from source into folder."""
    return Path(folder) / f"{Path(source).stem}.so"


def objects(folder=FOLDER, source=SOURCE):
    return Path(folder) / f"{Path(source).stem}_obj_dir"


def build(folder=FOLDER, source=SOURCE):
    """Verilator's model of source as a d_cosim library, built by ngspice's vlnggen script in folder."""
    source = Path(source).resolve()
    if not source.is_file():
        raise CosimError(f"{source}: no Verilog source")
    for tool in ("ngspice", "verilator", "make"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on PATH, so the trim register cannot be built")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    built = library(folder, source)
    built.unlink(missing_ok=True)
    shutil.rmtree(objects(folder, source), ignore_errors=True)

    # vlnggen quits with status 0 when verilator fails, so the library itself is the test
    done = subprocess.run(["ngspice", "vlnggen", str(source)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "build.log").write_text(log)
    if done.returncode != 0 or not built.is_file():
        tail = "\n".join(log.splitlines()[-15:])
        raise CosimError(f"vlnggen built no {built} from {source}:\n{tail}")
    return built


def ports(folder=FOLDER, source=SOURCE):
    """The inputs and outputs of the built model in d_cosim's order, one name a bit: buses are named bus[bit],
    most significant bit first."""
    found = {}
    for side in ("inputs", "outputs"):
        path = objects(folder, source) / f"{side}.h"
        try:
            text = path.read_text()
        except OSError as error:
            raise CosimError(f"{path}: no port list: {error}") from error
        bits = []
        for line in text.splitlines():
            line = line.strip()
            if not line or line.startswith("/*"):
                continue
            match = PORT.fullmatch(line)
            if not match:
                raise CosimError(f"{path}: unparsed line {line!r}")
            _, name, msb, lsb = match.groups()
            msb, lsb = int(msb), int(lsb)
            if msb == 0 and lsb == 0:
                bits.append(name)
            else:
                bits.extend(f"{name}[{bit}]" for bit in range(msb, lsb - 1, -1))
        if not bits:
            raise CosimError(f"{path}: no ports")
        found[side] = bits
    return found["inputs"], found["outputs"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the trim register for d_cosim")
    parser.add_argument("folder", type=Path, nargs="?", default=FOLDER)
    parser.add_argument("source", type=Path, nargs="?", default=SOURCE)
    arguments = parser.parse_args(argv)
    try:
        built = build(arguments.folder, arguments.source)
        inputs, outputs = ports(arguments.folder, arguments.source)
    except CosimError as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    print(f"built {built}: inputs {' '.join(inputs)}, outputs {' '.join(outputs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
