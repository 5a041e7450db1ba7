from dinramp.drawing import Plan


def specs(cell):
    return []


def plan(cell, footprints, plans):
    """Children side by side by their abutment boxes, each port brought up as a port of the
    assembly under the net that the cell list joins it to."""
    plan = Plan()
    x = 0
    height = 0
    for position, name in enumerate(cell.cells):
        child = plans[name]
        plan.children.append({"name": name, "x": x, "y": 0})
        for port in child.ports:
            net = cell.net(position, port["name"])
            x1, y1, x2, y2 = port["rect"]
            rect = (x1 + x, y1, x2 + x, y2)
            plan.paint(port["layer"], *rect)
            if net not in {entry["name"] for entry in plan.ports}:
                plan.port(net, port["layer"], rect, port["use"])
        x += child.box[2]
        height = max(height, child.box[3])
    plan.box = (0, 0, x, height)
    return plan
