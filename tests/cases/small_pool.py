import os
import sys
import time
from pathlib import Path

from nadir_load.engine import pool


def report_and_sleep(folder):
    Path(folder, f"{os.getpid()}.pid").write_text("")
    time.sleep(600)


def main(mode, build, *rest):
    if mode == "orphan":
        # two workers that report their ids and then wait to be killed with this process
        pool.run_calls(report_and_sleep, [rest[0]] * 2, build)


if __name__ == "__main__":
    main(*sys.argv[1:])
