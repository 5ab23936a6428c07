"""Writes copies of the whole IP's configuration for the merge check and the bounding case.

rc.toml and c.toml simulate Magic's own extraction of the core, with resistance and capacitance
and with capacitance alone, every finger separate; rc_merged.toml the signed-off merged netlist
and c_merged.toml the same merge of the capacitance-only extraction. The small-signal decks are
copied beside them, lna_noise with its switch no_spectrum set so that it skips the 101-point noise
spectrum that only the datasheet's plots read, and every run may take three hours.
"""
import os
import re
import sys

MERGED = 'extracted = "build/extracted/lna_core_merged.spice"'
DECKS = ("lna_ac", "lna_noise", "lna_stability")
# every finger separate and 20,000 wire resistors: the model bench passed 30 minutes at a corner
MINUTES = 180
# lna_noise skips its spectrum where the variable no_spectrum is set, as the model bench's copy does
SPECTRUM_SWITCH = "if $?no_spectrum"
NO_SPECTRUM = ".control\nset no_spectrum\n.endc\n"


class ConfigError(Exception):
    pass


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise ConfigError(f"{where} holds {text.count(old)} copies of '{old}', not one")
    return text.replace(old, new)


def fast_deck(text, name):
    if name == "lna_noise":
        if text.count(SPECTRUM_SWITCH) != 1:
            raise ConfigError(f"lna_noise holds {text.count(SPECTRUM_SWITCH)} copies of '{SPECTRUM_SWITCH}', not one")
        title, body = text.split("\n", 1)
        text = f"{title}\n{NO_SPECTRUM}{body}"
    return text


def main(config, folder):
    os.makedirs(folder, exist_ok=True)
    with open(config) as handle:
        text = handle.read()
    text = re.sub(r"^minutes = [0-9.]+$", f"minutes = {MINUTES}", text, flags=re.MULTILINE)
    for name in DECKS:
        with open(os.path.join("benches", f"{name}.sp")) as handle:
            deck = fast_deck(handle.read(), name)
        path = os.path.join(folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        text = replace_once(text, f'deck = "benches/{name}.sp"', f'deck = "{path}"', config)
    netlists = {"rc": 'parasitics = "rc"', "c": 'parasitics = "c"', "rc_merged": MERGED,
                "c_merged": 'extracted = "build/extracted/lna_core_c_merged.spice"'}
    for kind, netlist in netlists.items():
        copy = replace_once(text, MERGED, netlist, config)
        copy = replace_once(copy, 'include = "signoff/enktune_lna.limits.toml"',
                            'include = "signoff/enktune_lna.limits.toml"\nname = "enktune_lna_' + kind + '"', config)
        with open(os.path.join(folder, f"{kind}.toml"), "w") as handle:
            handle.write(copy)
    print(f"wrote {', '.join(f'{folder}/{kind}.toml' for kind in netlists)} and the fast decks")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rc_configs.py CONFIG FOLDER")
    try:
        main(*sys.argv[1:])
    except ConfigError as error:
        sys.exit(f"rc_configs: {error}")
