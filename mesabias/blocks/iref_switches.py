import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from mesabias import pdk
from mesabias.blocks.iref_groups import count, length, read
from mesabias.primitives.capacitor_array import capacitor_block
from mesabias.primitives.centroid_pair import ring_rows
from mesabias.pdk import rectangle
from mesabias.primitives.mirror import BUS, BUS_SPACE, KINDS, PAD, RING_CLEARANCE, RISER, VIA, device_row

SOURCE = Path("cells/iref/iref.spice")
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz"

# upper via and metal levels, used only for the stack onto the capacitor's Metal5 pins
STACK = [((8, 0), (19, 0)), ((10, 0), (29, 0)), ((30, 0), (49, 0)), ((50, 0), (66, 0)), ((67, 0), None)]
STACK_PAD = 0.4

RING_GAP = 1.6
PIN_LENGTH = 0.8
PIN_WIDTH = 0.3
CAP_GAP = 2.0


@dataclass
class Group:
    cell: object
    width: float
    height: float
    area: float
    pins: dict


def devices(source=SOURCE):
    """Each instance of the netlist by name: nets, model, unit width, length and finger count."""
    _, instances = read(Path(source).read_text())
    table = {}
    for name, nets, model, words in instances:
        table[name] = {"nets": tuple(nets), "model": model, "w": length(name, words, "w"), "l": length(name, words, "l"),
                       "ng": count(name, words, "ng"), "m": count(name, words, "m")}
    return table


def unit(table, name):
    """The one-finger unit (pcell, w, l, fingers) of a MOS device of the netlist."""
    if name not in table:
        raise ValueError(f"{name} is not a device of the reference's netlist")
    device = table[name]
    if device["model"] not in PCELLS:
        raise ValueError(f"{name} is a {device['model']}, not a thick-oxide MOS device")
    if device["m"] != 1:
        raise ValueError(f"{name} has m={device['m']}; draw each device as its own instance")
    pcell = PCELLS[device["model"]]
    fingers = device["ng"]
    width = device["w"] / fingers
    if abs(pdk.on_grid(width) - width) > 1e-9:
        raise ValueError(f"{name}: w={device['w']}u does not split into {fingers} fingers on the 5 nm grid")
    minimum_w, minimum_l = pdk.tech_value(f"{pcell}_minW"), pdk.tech_value(f"{pcell}_minL")
    if width < minimum_w - 1e-9:
        raise ValueError(f"{name}: a finger of {width} um is below the kit's minimum width of {minimum_w} um")
    if device["l"] < minimum_l - 1e-9:
        raise ValueError(f"{name}: l={device['l']} um is below the kit's minimum length of {minimum_l} um")
    return pcell, pdk.on_grid(width), device["l"], fingers


def indexed(table, stem):
    names = sorted((name for name in table if re.fullmatch(rf"{stem}\[\d+\]", name)),
                   key=lambda name: int(name[len(stem) + 1:-1]))
    if [int(name[len(stem) + 1:-1]) for name in names] != list(range(len(names))):
        raise ValueError(f"the {stem} devices are not numbered from 0 without gaps")
    return names


def plan(source=SOURCE):
    """Rows of the group as (kind, order of device names); each name stands for all its fingers."""
    table = devices(source)
    switches = indexed(table, "XMS")
    inverters_p, inverters_n = indexed(table, "XMIP"), indexed(table, "XMIN")
    k_switches, k_pulls = indexed(table, "XMKP"), indexed(table, "XMKN")
    if len(inverters_p) != len(inverters_n):
        raise ValueError(f"{len(inverters_p)} inverter pmos and {len(inverters_n)} nmos cannot share columns")
    if len(k_switches) != len(k_pulls):
        raise ValueError(f"{len(k_switches)} k switches and {len(k_pulls)} pull-downs cannot pair up")
    if not switches or not inverters_p:
        raise ValueError("the netlist holds no R1 switch or no inverter")
    startup = indexed(table, "XMSU")
    for name in switches + inverters_p + inverters_n + k_switches + k_pulls + startup + ["XMSE", "XMSD"]:
        unit(table, name)
    if "XCSU" not in table:
        raise ValueError("XCSU is not a device of the reference's netlist")

    # the R1 chain steps from one switch to the next
    for before, after in zip(switches, switches[1:]):
        if table[before]["nets"][0] != table[after]["nets"][2]:
            raise ValueError(f"{after} does not start where {before} ends, so the chain cannot run along one row")
    # the start-up units in series on one gate, the highest index at vg
    for lower, upper in zip(startup, startup[1:]):
        if table[upper]["nets"][1:3] != (table[lower]["nets"][1], table[lower]["nets"][0]):
            raise ValueError(f"{upper} and {lower} are not one series stack on one gate")
    k_pairs = [name for pair in zip(k_switches, k_pulls) for name in pair]
    rows = {
        "switch": ("pmos", [name for name in switches for _ in range(table[name]["ng"])]),
        "inverter_p": ("pmos", inverters_p + startup[::-1] + ["XMSE"]),
        "inverter_n": ("nmos", inverters_n + k_pairs),
        "pull_down": ("nmos", ["XMSD"]),
    }
    for key, (kind, order) in rows.items():
        for name in order:
            if PCELLS[table[name]["model"]] != KINDS[kind]["pcell"]:
                raise ValueError(f"{name} is not an {kind} device, so row {key} cannot take it")
    return table, rows


def draw_row(layout, name, kind, table, order, reach=None):
    letters = {}
    for device in order:
        if device not in letters:
            if len(letters) == len(LETTERS):
                raise ValueError(f"row {name} holds more devices than it has letters")
            letters[device] = LETTERS[len(letters)]
    nets = {letter: table[device]["nets"][:3] for device, letter in letters.items()}
    sizes = {letter: unit(table, device)[1:3] for device, letter in letters.items()}
    pattern = "".join(letters[device] for device in order)
    first = sizes[pattern[0]]
    row = device_row(layout, name, kind, first[0], first[1], pattern, nets, ring=False, sizes=sizes, pack=True,
                     reach=reach)
    # bus labels of a row would become ports of the group
    for layer in ("Metal1.pin", "Metal1.text"):
        row.cell.shapes(pdk.layer(layout, layer)).clear()
    return row, letters


def column(row, letters, device, role, which=0):
    """x and y of one terminal of a device in a row, its first finger unless told."""
    letter = letters[device]
    units = [index for index, (kind_letter, _) in enumerate(unit_letters(row)) if kind_letter == letter]
    index = units[which]
    for unit_index, unit_role, _, x, y in row.terminals:
        if unit_index == index and unit_role == role:
            return x, y
    raise ValueError(f"no {role} of {device}")


def unit_letters(row):
    order = [("D", None)] * row.dummies + [(letter, None) for letter in row.pattern] + [("D", None)] * row.dummies
    return order


def bus_level(row, net, trans, dbu):
    return row.buses[net].transformed(trans).center().y * dbu


def metal2(cell, layout, x, low, high, width=RISER):
    low, high = sorted((low, high))
    rectangle(cell, layout, "Metal2", x - width / 2, low - VIA / 2 - 0.05, x + width / 2, high + VIA / 2 + 0.05)


def via1(cell, layout, x, y):
    rectangle(cell, layout, "Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    rectangle(cell, layout, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stack(cell, layout, x, y):
    """Pads and vias from Metal1 up to Metal5 at one point."""
    for metal, via in STACK:
        box = db.Box(pdk.um(x - STACK_PAD / 2), pdk.um(y - STACK_PAD / 2), pdk.um(x + STACK_PAD / 2),
                     pdk.um(y + STACK_PAD / 2))
        cell.shapes(layout.layer(*metal)).insert(box)
        if via:
            cell.shapes(layout.layer(*via)).insert(db.Box(pdk.um(x - VIA / 2), pdk.um(y - VIA / 2),
                                                          pdk.um(x + VIA / 2), pdk.um(y + VIA / 2)))


def pin(cell, layout, layer, net, left, bottom, right, top):
    box = rectangle(cell, layout, layer, left, bottom, right, top)
    cell.shapes(pdk.layer(layout, f"{layer}.pin")).insert(box)
    cell.shapes(pdk.layer(layout, f"{layer}.text")).insert(db.Text(net, db.Trans(box.center())))
    return box


def ring_around(layout, top, kind, box, name):
    ring, inner = ring_rows(layout, top, name, kind, [], box)
    return inner, ring.bbox()


def rails_to_ring(layout, top, placed, inner):
    for row, trans in placed:
        rail = row.rail.transformed(trans)
        rectangle(top, layout, "Metal1", inner[0] - 0.02, rail.bottom * layout.dbu, inner[2] + 0.02,
                  rail.top * layout.dbu)


def merged_regions(layout, top, placed, kind):
    """One oxide region, and for pmos one implant region, over rows that share a ring."""
    box = db.Box()
    implant = db.Box()
    for row, trans in placed:
        box += row.cell.bbox_per_layer(pdk.layer(layout, "ThickGateOx")).transformed(trans)
        implant += row.cell.bbox_per_layer(pdk.layer(layout, "pSD")).transformed(trans)
    top.shapes(pdk.layer(layout, "ThickGateOx")).insert(box)
    if kind == "pmos":
        top.shapes(pdk.layer(layout, "pSD")).insert(implant)
    return box


def iref_switches(layout, source=SOURCE, name="iref_switches"):
    table, rows = plan(source)
    dbu = layout.dbu
    top = layout.create_cell(name)
    inverters = [device for device in rows["inverter_n"][1] if device.startswith("XMIN")]
    count = len(inverters)
    switches = sorted({device for device in rows["switch"][1]}, key=lambda device: int(device[4:-1]))
    pairs = [device for device in rows["inverter_n"][1] if device.startswith("XMK")]

    # inverter nmos and k switches, buses above
    row_n, letters_n = draw_row(layout, f"{name}_inverter_n", "nmos", table, rows["inverter_n"][1])
    k_drain = column(row_n, letters_n, pairs[-2], "drain")[0]

    # inverter pmos with the start-up pair, turned over so its buses face the nmos row
    row_p, letters_p = draw_row(layout, f"{name}_inverter_p", "pmos", table, rows["inverter_p"][1],
                                reach={table[indexed(table, "XMSU")[-1]]["nets"][0]: [k_drain]})
    row_s, letters_s = draw_row(layout, f"{name}_switch", "pmos", table, rows["switch"][1])

    # rows of the nmos ring
    trans_n = db.Trans(0, 0)
    top.insert(db.CellInstArray(row_n.cell.cell_index(), trans_n))
    box_n = row_n.cell.bbox().transformed(trans_n) + merged_regions(layout, top, [(row_n, trans_n)], "nmos")
    inner_n, outer_n = ring_around(layout, top, "nmos", box_n, f"{name}_n")
    rails_to_ring(layout, top, [(row_n, trans_n)], inner_n)

    # rows of the pmos ring: inverters low and turned over, switches above a channel for the trimb jogs
    p_box = row_p.cell.bbox()
    base_p = outer_n.top * dbu + RING_GAP + 1.0 + RING_CLEARANCE + p_box.top * dbu
    trans_p = db.Trans(db.Trans.M0, db.Vector(0, pdk.um(pdk.on_grid(base_p))))
    top.insert(db.CellInstArray(row_p.cell.cell_index(), trans_p))
    rail_top = row_p.rail.transformed(trans_p).top * dbu

    jogs = []
    for index, switch in enumerate(switches):
        inverter = f"XMIP[{index}]"
        drain_x = column(row_p, letters_p, inverter, "drain")[0]
        gate_x = column(row_s, letters_s, switch, "gate")[0]
        jogs.append((switch, inverter, min(drain_x, gate_x), max(drain_x, gate_x), drain_x, gate_x))
    tracks = []
    assigned = []
    for jog in jogs:
        left, right = jog[2] - PAD / 2, jog[3] + PAD / 2
        track = next((index for index, used in enumerate(tracks)
                      if all(right + BUS_SPACE <= start or left >= end + BUS_SPACE for start, end in used)),
                     len(tracks))
        if track == len(tracks):
            tracks.append([])
        tracks[track].append((left, right))
        assigned.append(track)
    first_track = rail_top + BUS_SPACE + PAD / 2
    levels = [pdk.snap(first_track + track * (BUS + BUS_SPACE)) for track in assigned]
    channel_top = (max(levels) if levels else rail_top) + PAD / 2 + BUS_SPACE
    s_box = row_s.cell.bbox()
    rail_bottom = row_s.rail.bottom * dbu
    trans_s = db.Trans(0, pdk.um(pdk.on_grid(channel_top - rail_bottom)))
    top.insert(db.CellInstArray(row_s.cell.cell_index(), trans_s))
    placed_p = [(row_p, trans_p), (row_s, trans_s)]
    box_p = db.Box()
    for row, trans in placed_p:
        box_p += row.cell.bbox().transformed(trans)
    box_p += merged_regions(layout, top, placed_p, "pmos")
    inner_p, outer_p = ring_around(layout, top, "pmos", box_p, f"{name}_p")
    rails_to_ring(layout, top, placed_p, inner_p)

    # trimb of the R1 switches: up from the inverter drain, along a channel track, up to the switch gate
    for (switch, inverter, left, right, drain_x, gate_x), level in zip(jogs, levels):
        drain_y = column(row_p, letters_p, inverter, "drain")[1]
        gate_y = column(row_s, letters_s, switch, "gate")[1]
        drain_level = trans_p.trans(db.Point(0, pdk.um(drain_y))).y * dbu
        gate_level = trans_s.trans(db.Point(0, pdk.um(gate_y))).y * dbu
        metal2(top, layout, drain_x, drain_level, level)
        metal2(top, layout, gate_x, level, gate_level)
        via1(top, layout, drain_x, level)
        via1(top, layout, gate_x, level)
        rectangle(top, layout, "Metal1", left - PAD / 2, level - PAD / 2, right + PAD / 2, level + PAD / 2)

    # pull-down of the start-up gate in a ring of its own, right of the sense column
    sense = table["XMSE"]["nets"]
    su = sense[0]
    row_d, letters_d = draw_row(layout, f"{name}_pull_down", "nmos", table, rows["pull_down"][1])
    d_box = row_d.cell.bbox() + row_d.cell.bbox_per_layer(pdk.layer(layout, "ThickGateOx"))
    su_x = column(row_p, letters_p, "XMSE", "drain")[0]
    left_d = su_x + 1.0 + 1.0 + RING_CLEARANCE - d_box.left * dbu
    top_d = outer_n.top * dbu - 1.0 - RING_CLEARANCE - d_box.top * dbu
    trans_d = db.Trans(pdk.um(pdk.on_grid(left_d)), pdk.um(pdk.on_grid(top_d)))
    top.insert(db.CellInstArray(row_d.cell.cell_index(), trans_d))
    box_d = row_d.cell.bbox().transformed(trans_d) + merged_regions(layout, top, [(row_d, trans_d)], "nmos")
    inner_d, outer_d = ring_around(layout, top, "nmos", box_d, f"{name}_d")
    rails_to_ring(layout, top, [(row_d, trans_d)], inner_d)

    # inverter columns: pmos and nmos share their gate and drain columns
    bottom_pin = min(outer_n.bottom, outer_d.bottom) * dbu - PIN_LENGTH
    pins = {}
    for index in range(count):
        for role in ("gate", "drain"):
            x = column(row_p, letters_p, f"XMIP[{index}]", role)[0]
            if abs(x - column(row_n, letters_n, f"XMIN[{index}]", role)[0]) > 1e-6:
                raise ValueError(f"inverter {index} does not line up across the rows")
            net = table[f"XMIP[{index}]"]["nets"][0 if role == "drain" else 1]
            upper = bus_level(row_p, net, trans_p, dbu)
            lower = bus_level(row_n, net, trans_n, dbu)
            if role == "gate":
                lower = bottom_pin + PIN_LENGTH
            metal2(top, layout, x, upper, lower)
            if role == "gate":
                pins[net] = pin(top, layout, "Metal2", net, x - PIN_WIDTH / 2, bottom_pin, x + PIN_WIDTH / 2,
                                bottom_pin + PIN_LENGTH)

    # vg: start-up drain to the k switch drains and down to the edge
    vg = table[indexed(table, "XMSU")[-1]]["nets"][0]
    metal2(top, layout, k_drain, bus_level(row_p, vg, trans_p, dbu), bottom_pin + PIN_LENGTH)
    via1(top, layout, k_drain, bus_level(row_p, vg, trans_p, dbu))
    pins[vg] = pin(top, layout, "Metal2", vg, k_drain - PIN_WIDTH / 2, bottom_pin, k_drain + PIN_WIDTH / 2,
                   bottom_pin + PIN_LENGTH)

    # kg: from the k switch source down to the edge
    for device in pairs:
        if not device.startswith("XMKP"):
            continue
        net = table[device]["nets"][2]
        x = column(row_n, letters_n, device, "source")[0]
        metal2(top, layout, x, bus_level(row_n, net, trans_n, dbu), bottom_pin + PIN_LENGTH)
        pins[net] = pin(top, layout, "Metal2", net, x - PIN_WIDTH / 2, bottom_pin, x + PIN_WIDTH / 2,
                        bottom_pin + PIN_LENGTH)

    # x: the sense gate, down past the nmos ring
    x_gate = column(row_p, letters_p, "XMSE", "gate")[0]
    if x_gate - PIN_WIDTH / 2 < outer_n.right * dbu + 0.5:
        raise ValueError("the sense gate column runs into the nmos ring")
    metal2(top, layout, x_gate, bus_level(row_p, sense[1], trans_p, dbu), bottom_pin + PIN_LENGTH)
    pins[sense[1]] = pin(top, layout, "Metal2", sense[1], x_gate - PIN_WIDTH / 2, bottom_pin,
                         x_gate + PIN_WIDTH / 2, bottom_pin + PIN_LENGTH)

    # r taps: up from the switch row's buses to the top edge
    top_pin = outer_p.top * dbu
    for net in sorted({table[switch]["nets"][0] for switch in switches}):
        xs = [x for _, role, terminal, x, _ in row_s.terminals if terminal == net and role == "drain"]
        x = xs[len(xs) // 2]
        metal2(top, layout, x, bus_level(row_s, net, trans_s, dbu), top_pin)
        pins[net] = pin(top, layout, "Metal2", net, x - PIN_WIDTH / 2, top_pin, x + PIN_WIDTH / 2,
                        top_pin + PIN_LENGTH)

    # su: sense drain down into the gap between the rings, across, and down onto the pull-down's bus
    d_drain = column(row_d, letters_d, "XMSD", "drain")[0] + trans_d.disp.x * dbu
    jog_y = (outer_p.bottom * dbu + outer_n.top * dbu) / 2
    metal2(top, layout, su_x, bus_level(row_p, su, trans_p, dbu), jog_y)
    metal2(top, layout, d_drain, jog_y, bus_level(row_d, su, trans_d, dbu))
    via1(top, layout, su_x, jog_y)
    via1(top, layout, d_drain, jog_y)
    via1(top, layout, d_drain, bus_level(row_d, su, trans_d, dbu))

    # start-up capacitor right of the pmos ring, its pins facing the rows
    block = capacitor_block(layout, f"{name}_csu", table["XCSU"]["w"], 1, 1, top=su, bottom="vss")
    c_box = block.cell.bbox()
    origin_x = max(outer_p.right, outer_d.left) * dbu + CAP_GAP - c_box.left * dbu
    origin_y = jog_y + 1.0 - c_box.bottom * dbu
    trans_c = db.Trans(pdk.um(pdk.on_grid(origin_x)), pdk.um(pdk.on_grid(origin_y)))
    top.insert(db.CellInstArray(block.cell.cell_index(), trans_c))
    top_pad = block.pins[su].transformed(trans_c)
    bottom_tab = block.pins["vss"].transformed(trans_c)
    su_column = top_pad.left * dbu + STACK_PAD
    vss_column = min(bottom_tab.right * dbu - STACK_PAD, outer_d.right * dbu - 1.0)
    rectangle(top, layout, "Metal1", min(su_x, d_drain) - PAD / 2, jog_y - PAD / 2, su_column + PAD / 2,
              jog_y + PAD / 2)
    via1(top, layout, su_column, jog_y)
    metal2(top, layout, su_column, jog_y, top_pad.center().y * dbu)
    stack(top, layout, su_column, top_pad.center().y * dbu)
    ring_level = outer_d.top * dbu - 0.5
    if vss_column < max(su_column + 1.0, bottom_tab.left * dbu + STACK_PAD, outer_d.left * dbu + 0.5):
        raise ValueError("the capacitor's bottom plate does not reach over the pull-down ring")
    stack(top, layout, vss_column, bottom_tab.center().y * dbu)
    metal2(top, layout, vss_column, ring_level, bottom_tab.center().y * dbu)
    via1(top, layout, vss_column, ring_level)

    # supplies on the rings, and the two nmos rings joined
    pins["vdd"] = pin(top, layout, "Metal1", "vdd", outer_p.left * dbu + 0.05, outer_p.top * dbu - 0.95,
                      outer_p.left * dbu + 5.0, outer_p.top * dbu - 0.05)
    pins["vss"] = pin(top, layout, "Metal1", "vss", outer_n.left * dbu + 0.05, outer_n.bottom * dbu + 0.05,
                      outer_n.left * dbu + 5.0, outer_n.bottom * dbu + 0.95)
    rectangle(top, layout, "Metal1", outer_n.right * dbu - 0.5, outer_n.bottom * dbu + 0.05,
              outer_d.left * dbu + 0.5, outer_n.bottom * dbu + 0.95)

    box = top.bbox()
    width, height = box.width() * dbu, box.height() * dbu
    return Group(top, width, height, width * height, pins)
