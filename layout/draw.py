import importlib
import importlib.util
import sys
import traceback

from layout import kit, passives

CELLS = ["hs_ota", "hs_ccii", "hs_r12", "hs_cint", "hs_ls", "hs_bias", "hs_dac", "hs_buf", "hs_pd", "hakea_shift"]


def drawer(name):
    """The function that draws cell `name`: layout.NAME.draw, or the passives' own."""
    if name in passives.CELLS:
        return passives.CELLS[name]
    if importlib.util.find_spec(f"layout.{name}") is None:
        return None
    return importlib.import_module(f"layout.{name}").draw


def main(names):
    explicit = bool(names)
    failed = []
    for name in names or CELLS:
        function = drawer(name) if name in CELLS else None
        if function is None:
            if explicit or name not in CELLS:
                print(f"{name}: no layout script", file=sys.stderr)
                failed.append(name)
            else:
                print(f"{name}: not drawn yet, skipped")
            continue
        try:
            cell = function()
            if cell.name != name:
                raise ValueError(f"{name}: the script drew a cell named {cell.name}")
            gds = kit.write(cell)
            image = kit.png(gds)
            print(f"{name}: wrote {gds.relative_to(kit.ROOT)} and {image.relative_to(kit.ROOT)}")
            kit.report_rules(cell)
        except Exception:
            traceback.print_exc()
            failed.append(name)
    if failed:
        print("failed: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
