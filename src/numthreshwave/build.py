# Characterisation with C_o calibration

from . import calibrate, characterise, spice


def characterise_cells(pool, kit_name, names, out_dir, corner_name="tt", netlist=None):
    """Spreads the cells over the pool, largest first, and writes each cell's table file."""
    tasks = characterise.plan_tasks(kit_name, names, pool.jobs, netlist)
    for task in tasks:
        if task.parts > 1:
            characterise.log(f"{kit_name} {task.cell}: part {task.part + 1} of {task.parts} goes to a worker "
                             f"of its own")
    futures = [(task, pool.submit_call(characterise.characterise_part, kit_name, task.cell, task.part, task.parts,
                                       corner_name, netlist)) for task in tasks]

    # write each cell's tables once its parts are in, then calibrate its C_o on the pool
    found, written, calibrations = {}, {}, {}
    for task, future in futures:
        found.setdefault(task.cell, []).append(future.result())
        if len(found[task.cell]) == task.parts:
            written[task.cell] = characterise.assemble_cell(kit_name, task.cell, found[task.cell], out_dir,
                                                            corner_name, netlist)
            calibrations[task.cell] = pool.submit_call(calibrate.calibrate_cell, kit_name, task.cell,
                                                       written[task.cell][0], calibrate.GATE_GRIDS, netlist)
    results = []
    for name in names:
        path, summary = written[name]
        calibration = calibrations[name].result()
        summary["calibration"] = calibration
        spice.merge_stats(summary["stats"], calibration["stats"])
        summary["seconds"] += calibration["seconds"]
        results.append((path, summary))
    return results
