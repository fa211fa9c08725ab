# Ratio margin study settings

import threading

COLD_POINTS = ("ss_cold", "sf_cold", "fs_cold")
OPTIONS = "method=gear reltol=1e-3 trtol=0.15"
WINDOW_NS = 20
RESOLUTION = 0.002
LOW, HIGH = 0.1, 0.9


class StudyError(Exception):
    pass


PRINTING = threading.Lock()


def say(text):
    with PRINTING:
        print(text, flush=True)
