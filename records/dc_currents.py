# ligain DC currents of the drawn blocks, for the layout scripts' current-density pieces

import json

import common

CONFIG = "records/ligain_datasheet.toml"
OUT = common.BUILD / "dc_currents"
RECORD = common.ROOT / "layout" / "dc_currents.json"


def main():
    stamp = common.simulate([CONFIG, "dc_currents", "--corner", "fast", "--schematic"], OUT)
    if stamp["exit"] != 0:
        raise common.RecordError(f"signoff sim failed; see {OUT / 'sim.log'}")
    found = sorted(OUT.rglob("dc_currents.json"))
    if len(found) != 1:
        raise common.RecordError(f"{OUT} holds {len(found)} dc_currents.json files where one was expected")
    blocks = json.loads(found[0].read_text())
    record = {"generated": "by records/dc_currents.py (make dc-currents); edits are lost when it runs again",
              "run": common.run_name(stamp),
              "where": "schematics at the fast corner (ff, 1.98 V, 125 C), trim code 31, the larger of normal and "
                       "test mode for each device",
              "unit": "mA", "blocks": blocks}
    RECORD.write_text(json.dumps(record, indent=1) + "\n")
    common.log(f"wrote {RECORD.relative_to(common.ROOT)}")


if __name__ == "__main__":
    common.run(main)
