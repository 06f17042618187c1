"""Instances of the given masters in an ODB, for tools/corner_pairs.py; runs under openroad -python."""

import sys

import odb


def main(arguments):
    if len(arguments) != 3:
        print("usage: openroad -python -no_init -exit corner_pairs_dump.py ODB OUT MASTER,...", file=sys.stderr)
        return 3
    odb_path, out_path, masters = arguments
    wanted = {master for master in masters.split(",") if master}

    database = odb.dbDatabase.create()
    odb.read_db(database, odb_path)
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        print(f"corner_pairs_dump: {odb_path} holds no block", file=sys.stderr)
        return 3

    lines = [f"# Written by openroad -python tools/corner_pairs_dump.py {odb_path}",
             f"units\t{block.getDbUnitsPerMicron()}"]
    count = 0
    for instance in block.getInsts():
        master = instance.getMaster().getName()
        if master not in wanted:
            continue
        box = instance.getBBox()
        fields = ["instance", instance.getName(), master,
                  box.xMin(), box.yMin(), box.xMax(), box.yMax(),
                  instance.getOrient(), instance.getPlacementStatus()]
        lines.append("\t".join(str(field) for field in fields))
        count += 1
    lines.append(f"end\t{count}")

    with open(out_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


sys.exit(main(sys.argv[1:]))
