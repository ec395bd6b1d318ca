import os
import sys
import time
from pathlib import Path

from nadir_load.engine import pool


def report_and_sleep(folder):
    Path(folder, f"{os.getpid()}.pid").write_text("")
    time.sleep(600)


def write_log(text):
    with open(pool._worker["log"], "a") as log:
        log.write(f"{text}\n")
    time.sleep(0.2)
    return str(pool._worker["log"])


def main(mode, build, *rest):
    if mode == "orphan":
        # two workers that report their ids and then wait to be killed with this process
        pool.run_calls(report_and_sleep, [rest[0]] * 2, build)
    elif mode == "log":
        # one pool per text, each task writing the text into its worker's log
        pool.set_label(rest[0])
        for text in rest[1:]:
            for path in pool.run_calls(write_log, [text] * 2, build):
                print(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
