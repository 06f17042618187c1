"""Rows and instances of an ODB, for tools/placement.py; runs under openroad -python."""

import sys

import odb


def main(arguments):
    if len(arguments) != 2:
        print("usage: openroad -python -no_init -exit placement_dump.py ODB OUT", file=sys.stderr)
        return 3
    odb_path, out_path = arguments

    database = odb.dbDatabase.create()
    odb.read_db(database, odb_path)
    chip = database.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        print(f"placement_dump: {odb_path} holds no block", file=sys.stderr)
        return 3

    lines = [f"# Written by openroad -python tools/placement_dump.py {odb_path}",
             f"units\t{block.getDbUnitsPerMicron()}"]

    # rows
    rows = 0
    for row in block.getRows():
        box = row.getBBox()
        fields = ["row", row.getName(), row.getSite().getName(), row.getOrient(),
                  box.yMin(), box.yMax() - box.yMin(), box.xMin(), box.xMax()]
        lines.append("\t".join(str(field) for field in fields))
        rows += 1

    # instances
    instances = 0
    for instance in block.getInsts():
        box = instance.getBBox()
        fields = ["instance", instance.getName(), instance.getMaster().getName(),
                  box.xMin(), box.yMin(), box.xMax(), box.yMax(),
                  instance.getOrient(), instance.getPlacementStatus()]
        lines.append("\t".join(str(field) for field in fields))
        instances += 1

    lines.append(f"end\t{rows}\t{instances}")
    with open(out_path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


sys.exit(main(sys.argv[1:]))
