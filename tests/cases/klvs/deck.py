"""A stand-in for the kit's run_lvs.py: prints a summary in the deck's form, as KLVS_CASE says."""
import os
import shutil
import sys
import time
from pathlib import Path

args = dict(arg[2:].split("=", 1) for arg in sys.argv[1:] if arg.startswith("--") and "=" in arg)
case = os.environ["KLVS_CASE"]
folder = Path(args["run_dir"])
lvsdb = folder / f"{args['topcell']}.lvsdb"


def table(status="PASS", mode="COMPARE", outcome=None):
    outcome = outcome or ("Comparison mode: PASS (netlists match)." if status == "PASS"
                          else "Comparison mode: FAIL (netlists do not match).")
    for key, value in (("Status", status), ("Mode", mode), ("Outcome", outcome), ("Errors", "0")):
        print(f"24-Dec-2026 02:02:43 | INFO    | | {key:<16} | {value:<60} |")


time.sleep(float(os.environ.get("KLVS_SLEEP", "0")))
if case == "exit":
    print("KLayout LVS execution failed.")
    sys.exit(3)
if case == "no_summary":
    print("2026-12-24 02:02:43 +0000: Memory Usage (406068K) : LVS Total Run time 1.059065 seconds")
if case == "two_status":
    table()
    table()
if case == "odd_status":
    table(status="MAYBE")
if case == "extract_only":
    table(mode="EXTRACTION")
if case == "disagree":
    table(status="PASS", outcome="Comparison mode: FAIL (netlists do not match).")
if case in ("pass_no_database", "copy"):
    table(os.environ.get("KLVS_STATUS", "PASS"))
if case == "garbled_database":
    table()
    lvsdb.write_text("#%lvsdb-klayout\nJ(\n X(broken\n")
if case == "copy":
    shutil.copy(os.environ["KLVS_DATABASE"], lvsdb)
