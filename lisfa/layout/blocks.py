# ──────────────────────────────────────────────────────────────
# blocks.py   device blocks from a floorplan, joined by trunks
# ──────────────────────────────────────────────────────────────

from dataclasses import dataclass, field

import klayout.db as kdb

from lisfa.errors import GeneratorError
from lisfa.layout.geometry import nm, rect, snap
from lisfa.primitives import guardring, ladder

# Spacing (um)
SPINE_CLEAR   = 0.40     # row end to the first spine centre
SPINE_PITCH   = 0.46
TRACK_WIDTH   = 0.30     # met2 track, takes via and via2
TRACK_PITCH   = 0.46
CHANNEL_GAP   = 0.20     # outer gate pads to the first track
ROW_GAP       = 0.30     # one row's channel to the next row's
BLOCK_GAP     = 1.20     # between blocks side by side
RING_CLEAR    = 0.55     # blocks to the ring's tap
TIER_GAP      = 0.60     # between tiers of blocks inside one ring
BAND_GAP      = 1.40     # ring to ring, clears a well
WELL_GAP      = 2.00     # between two n+ rings, clears both wells
TRUNK_WIDTH   = 0.34     # met3, takes via2
TRUNK_PITCH   = 0.70
TRUNK_MARGIN  = 0.20     # via2 centre to a track end
TRUNK_LENGTH  = 0.80     # least met3 length, for its area rule
PATCH         = 0.38     # met2 under a via2 on a ring
BRIDGE_REACH  = 1.50     # a piece beyond its tracks, for its bridge
EDGE_CLEAR    = 0.50     # cell edge to a trunk that does not run through


# ── floorplan ─────────────────────────────────────────────────

@dataclass(frozen=True)
class Block:
    name:     str
    rows:     tuple          # each row 'a b | c d': devices by finger, | breaks the diffusion
    channels: tuple = ()     # for each row, its tracks above and below nearest first, or None


@dataclass(frozen=True)
class Resistors:
    name:    str
    chain:   tuple       # series devices end to end, each named once
    fold:    int         # segments in the first column
    dummies: int = 2


@dataclass(frozen=True)
class Band:
    ring:  str           # p+ or n+
    body:  str           # net of the ring and of dummy gates
    tiers: tuple         # tiers bottom up, each its blocks left to right

    @property
    def blocks(self):
        return [block for tier in self.tiers for block in tier]


@dataclass
class Track:
    net:   str
    y:     int
    low:   int          # reach, where a trunk may land, nm
    high:  int
    drawn: tuple = None  # x range drawn with the block, nm
    sides: str = "both"  # which way the track may reach beyond the block


@dataclass(frozen=True)
class Place:
    net:  str            # the cell's name of the net
    x:    float          # trunk centre from the cell's left edge, um
    kind: str = "through"   # through, local (its tracks only) or feed (a bare pinned trunk)


@dataclass
class Drawn:
    extent: kdb.Box
    tracks: list = field(default_factory=list)


# ── fingers ───────────────────────────────────────────────────

def segments(text):
    return [part.split() for part in text.split("|")]


def fingers(tokens, devices, body):
    """Gate and the two region nets of each finger of one diffusion.
    A device finger joins its drain and source, turned so that it
    shares a region with its neighbour; a dummy shorts one region."""
    real = [i for i, token in enumerate(tokens) if token != "dummy"]
    if not real:
        raise GeneratorError(f"a diffusion of dummies only: {' '.join(tokens)}")
    for token in tokens:
        if token != "dummy" and token not in devices:
            raise GeneratorError(f"no device {token} in the circuit")
    regions = [None] * (len(tokens) + 1)

    # first device turned towards its neighbour
    first = devices[tokens[real[0]]]
    after = real[0] + 1
    right = first.d
    if after < len(tokens) and tokens[after] != "dummy":
        following = devices[tokens[after]]
        shared = {first.d, first.s} & {following.d, following.s}
        if not shared:
            raise GeneratorError(f"{first.name} and {following.name} share no source or drain")
        right = first.d if first.d in shared else first.s
    regions[real[0]] = first.s if right == first.d else first.d
    for i in range(real[0] - 1, -1, -1):
        regions[i] = regions[real[0]]

    result = []
    for i, token in enumerate(tokens):
        left = regions[i]
        if token == "dummy":
            regions[i + 1] = left
            result.append((body, left, left, None))
            continue
        device = devices[token]
        if left == device.d:
            regions[i + 1] = device.s
        elif left == device.s:
            regions[i + 1] = device.d
        else:
            raise GeneratorError(f"finger {i} ({token}) meets region {left}, which is neither its drain "
                                 f"{device.d} nor its source {device.s}")
        result.append((device.g, left, regions[i + 1], token))
    return result


def count_fingers(plan, circuit):
    """Each device's fingers in the floorplan against its unit count."""
    placed = {}
    for band in plan:
        for block in band.blocks:
            if isinstance(block, Resistors):
                for name in block.chain:
                    placed[name] = placed.get(name, 0) + 1
                continue
            for row in block.rows:
                for tokens in segments(row):
                    for token in tokens:
                        if token != "dummy":
                            placed[token] = placed.get(token, 0) + 1
    drawn_dummies = {row[0] for row in dummies(plan, circuit)}
    wanted = {device.name: device.count for device in circuit.devices if device.name not in drawn_dummies}
    wrong = [f"{name} {placed.get(name, 0)} of {count}" for name, count in wanted.items()
             if placed.get(name, 0) != count]
    wrong += [f"{name} is not in the circuit" for name in placed if name not in wanted]
    if wrong:
        raise GeneratorError(f"{circuit.name} floorplan places {', '.join(wrong)}")


def dummies(plan, circuit):
    """The floorplan's dummy devices as netlist rows (name, role, nodes),
    so that the schematic holds what the layout draws. A MOS dummy has
    its gate and body on the band's net and both regions on the net
    beside it; a resistor dummy has all three ends on the band's net."""
    devices = {device.name: device for device in circuit.devices}
    rows = []
    for band in plan:
        for block in band.blocks:
            if isinstance(block, Resistors):
                role = devices[block.chain[0]].role
                columns = -(-len(block.chain) // block.fold)
                for k in range(2 * block.dummies * columns):
                    rows.append((f"dummy_{block.name}_{k}", role, (band.body, band.body, band.body)))
                continue
            number = 0
            for row in block.rows:
                for tokens in segments(row):
                    resolved = fingers(tokens, devices, band.body)
                    role = next(devices[device].role for *_, device in resolved if device is not None)
                    for gate, left, _, device in resolved:
                        if device is None:
                            rows.append((f"dummy_{block.name}_{number}", role, (left, gate, left, band.body)))
                            number += 1
    return rows


# ── MOS block ─────────────────────────────────────────────────

def side_nets(row):
    """Gate nets of a row split between the top and bottom pads, in
    order of first use, the dummies' net last."""
    order = []
    for gate, _, _, device in row:
        if device is not None and gate not in order:
            order.append(gate)
    for gate, _, _, device in row:
        if device is None and gate not in order:
            order.append(gate)
    top, bottom = [], []
    for net in order:
        (top if len(top) <= len(bottom) else bottom).append(net)
    return top, bottom


@dataclass
class Channels:
    top:    list     # gate nets with top pads, by level
    bottom: list     # gate nets with bottom pads, by level
    above:  list     # track nets above the row, nearest first
    below:  list     # track nets below the row, nearest first


def channels(row, contacted):
    """Gate nets on their pad side; each contacted region net joins the
    channel that already holds its net, else the emptier one."""
    top, bottom = side_nets([finger for diffusion in row for finger in diffusion])
    above, below = list(top), list(bottom)
    for diffusion in row:
        for net in [diffusion[0][1]] + [finger[2] for finger in diffusion]:
            if net not in contacted or net in above or net in below:
                continue
            (above if len(above) <= len(below) else below).append(net)
    return Channels(top, bottom, above, below)


def reach(kit, levels, tracks):
    """Diffusion edge to the far edge of a channel, nm."""
    pads = nm(kit.PAD_GAP) + max(levels - 1, 0) * nm(kit.LEVEL_PITCH) + nm(kit.PAD_HEIGHT)
    if not tracks:
        return pads
    return pads + nm(CHANNEL_GAP) + (tracks - 1) * nm(TRACK_PITCH) + nm(TRACK_WIDTH)


def track_offset(kit, levels, k):
    """Diffusion edge to the centre of track k of a channel, nm."""
    pads = nm(kit.PAD_GAP) + max(levels - 1, 0) * nm(kit.LEVEL_PITCH) + nm(kit.PAD_HEIGHT)
    return pads + nm(CHANNEL_GAP) + nm(TRACK_WIDTH) // 2 + k * nm(TRACK_PITCH)


def given_channels(plan, order, row, contacted):
    """The channels of a row in the order its floorplan gives, checked
    against the pad sides and the contacted regions. A net may take a
    track on both sides, so that both halves of a mirrored row see it."""
    above, below = (list(nets) for nets in order)
    missing = [net for net in plan.top if net not in above] + [net for net in plan.bottom if net not in below]
    regions = {net for diffusion in row for net in [diffusion[0][1]] + [finger[2] for finger in diffusion]}
    missing += sorted(net for net in regions & contacted if net not in above and net not in below)
    if missing:
        raise GeneratorError(f"the channels given leave out {', '.join(missing)}")
    known = set(plan.top) | set(plan.bottom) | (regions & contacted)
    strange = sorted({net for net in above + below if net not in known})
    if strange:
        raise GeneratorError(f"the channels given name {', '.join(strange)}, which the row does not reach")
    for nets in (above, below):
        if len(set(nets)) != len(nets):
            raise GeneratorError("a channel given names a net twice")
    return Channels(plan.top, plan.bottom, above, below)


def draw_mos_block(painter, kit, unit, rows, contacted, orders=()):
    """Rows of diffusions bottom up. rows holds, for each row, its
    diffusions as lists of (gate, left, right, device). Gates strap on
    li to met1 spines, top pads to the left and bottom pads to the right;
    every contacted region and every gate net has a met2 track in the
    channel on its side of the row."""
    rules = kit.RULES
    via, mcon = nm(rules["via_size"]), nm(rules["mcon_size"])
    via_end = nm(rules["met1_via_end"])
    track_width = nm(TRACK_WIDTH)
    diffusion_gap = nm(kit.SD_WIDTH) + 2 * nm(rules["poly_spacing"])
    spine_width = nm(kit.SD_METAL)
    spine_end = max(via_end + via // 2, nm(rules["met1_mcon_end"]) + mcon // 2)
    w = nm(unit.w)
    drawn = Drawn(kdb.Box())
    plans = [channels(row, contacted) for row in rows]
    for number, order in enumerate(orders):
        if order is not None:
            plans[number] = given_channels(plans[number], order, rows[number], contacted)
    y = 0
    for number, (row, plan) in enumerate(zip(rows, plans)):
        if number:
            above = plans[number - 1]
            y = snap(y + w + reach(kit, len(above.top), len(above.above)) + nm(ROW_GAP)
                     + reach(kit, len(plan.bottom), len(plan.below)))
        level = {("top", net): k for k, net in enumerate(plan.top)}
        level.update({("bottom", net): k for k, net in enumerate(plan.bottom)})
        tracks = {("above", net): y + w + track_offset(kit, len(plan.top), k) for k, net in enumerate(plan.above)}
        tracks.update({("below", net): y - track_offset(kit, len(plan.bottom), k) for k, net in enumerate(plan.below)})

        # diffusions left to right
        x = 0
        columns, pads = [], {"top": {}, "bottom": {}}
        for diffusion in row:
            nets = [diffusion[0][1]] + [finger[2] for finger in diffusion]
            sides = ["top" if ("top", gate) in level else "bottom" for gate, *_ in diffusion]
            levels = [level[(side, gate)] for side, (gate, *_) in zip(sides, diffusion)]
            contacts = [net in contacted for net in nets]
            mos = kit.draw_mos_row(painter, unit, x, y, sides, contacts, levels)
            columns += [(xc, net, mos) for xc, net, contact in zip(mos.regions, nets, contacts) if contact]
            for xc, side, (gate, *_) in zip(mos.fingers, sides, diffusion):
                pads[side].setdefault(gate, []).append((xc, mos.levels[(side, level[(side, gate)])]))
            length = mos.diff.right
            x = mos.diff.right + diffusion_gap

        # source and drain columns out to their tracks
        for xc, net, mos in columns:
            taps = [key for key in tracks if key[1] == net]
            low_end = mos.mcon_y[0] - mcon // 2 - nm(rules["met1_mcon_end"])
            high_end = mos.mcon_y[-1] + mcon // 2 + nm(rules["met1_mcon_end"])
            bottom_end = min([low_end] + [tracks[key] - via // 2 - via_end for key in taps])
            top_end = max([high_end] + [tracks[key] + via // 2 + via_end for key in taps])
            painter.box("met1", kdb.Box(xc - spine_width // 2, bottom_end, xc + spine_width // 2, top_end))
            for key in taps:
                painter.box("via", rect(xc, tracks[key], via, via))

        # gate straps on li to spines on met1
        spines = []
        for side, nets in (("top", plan.top), ("bottom", plan.bottom)):
            for k, net in enumerate(nets):
                step = nm(SPINE_CLEAR) + k * nm(SPINE_PITCH)
                spine_x = -step if side == "top" else length + step
                xs = [xc for xc, _ in pads[side][net]]
                low, high = pads[side][net][0][1]
                painter.box("li", kdb.Box(min(xs + [spine_x]) - mcon // 2, low, max(xs + [spine_x]) + mcon // 2, high))
                joint = (low + high) // 2
                track = tracks[("above" if side == "top" else "below", net)]
                painter.box("mcon", rect(spine_x, joint, mcon, mcon))
                painter.box("via", rect(spine_x, track, via, via))
                painter.box("met1", kdb.Box(spine_x - spine_width // 2, min(joint, track) - spine_end,
                                            spine_x + spine_width // 2, max(joint, track) + spine_end))
                spines.append(spine_x)

        # met2 tracks over the row and its spines
        end = nm(rules["met2_via_end"]) + via // 2
        span = [0, length] + spines
        left, right = min(span) - end, max(span) + end
        for (_, net), track_y in tracks.items():
            painter.box("met2", kdb.Box(left, track_y - track_width // 2, right, track_y + track_width // 2))
            drawn.tracks.append(Track(net, track_y, left, right))
    drawn.extent = painter.cell.bbox()
    return drawn


# ── resistor block ────────────────────────────────────────────

def chain_nets(chain, devices):
    """Net at each end of every unit of a series chain, end to end."""
    nets = []
    for k, name in enumerate(chain):
        if name not in devices:
            raise GeneratorError(f"no resistor {name} in the circuit")
        ends = devices[name].nodes[:2]
        if k == 0:
            if len(chain) > 1:
                following = devices[chain[1]].nodes[:2]
                shared = set(ends) & set(following)
                if not shared:
                    raise GeneratorError(f"{name} and {chain[1]} share no end")
                last = ends[0] if ends[0] in shared else ends[1]
                nets.append(ends[1] if last == ends[0] else ends[0])
            else:
                nets.append(ends[0])
        if nets[-1] == ends[0]:
            nets.append(ends[1])
        elif nets[-1] == ends[1]:
            nets.append(ends[0])
        else:
            raise GeneratorError(f"{name} does not continue the chain at {nets[-1]}")
    return nets


def draw_resistor_block(painter, kit, unit, block, devices, contacted, body):
    """A folded string with end dummies; each contacted tap gets a met2
    track out to the block's side, and each dummy's strap serves as a
    track of the body net."""
    nets = chain_nets(block.chain, devices)
    params = ladder.Ladder(devices[block.chain[0]].role, segments=len(block.chain), fold=block.fold,
                           dummies=block.dummies, body=body)
    routed = ladder.layout(painter, kit, unit, params, names=nets, pins=False)
    rules = kit.RULES
    via, track_width = nm(rules["via_size"]), nm(TRACK_WIDTH)
    extent = routed.extent
    drawn = Drawn(extent)
    for k, box in routed.taps.items():
        if nets[k] not in contacted:
            continue
        # a tap's track runs out from its own side only, since the taps
        # of one body share a height
        yc = box.center().y
        painter.box("via", rect(box.center().x, yc, via, via))
        if box.center().x < extent.center().x:
            low, high, side = extent.left, box.right, "left"
        else:
            low, high, side = box.left, extent.right, "right"
        painter.box("met2", kdb.Box(low, yc - track_width // 2, high, yc + track_width // 2))
        drawn.tracks.append(Track(nets[k], yc, low, high, sides=side))
    for box in routed.straps:
        drawn.tracks.append(Track(body, box.center().y, box.left, box.right))
    drawn.extent = painter.cell.bbox()
    return drawn


# ── assembly ──────────────────────────────────────────────────

def needs_contact(plan, circuit, ports):
    """Nets that a region or tap must reach by metal: ports, and nets
    met at more than one region, tap or gate."""
    devices = {device.name: device for device in circuit.devices}
    uses = {}
    for band in plan:
        for block in band.blocks:
            if isinstance(block, Resistors):
                for net in chain_nets(block.chain, devices):
                    uses[net] = uses.get(net, 0) + 1
                continue
            for row in block.rows:
                for tokens in segments(row):
                    resolved = fingers(tokens, devices, band.body)
                    nets = [resolved[0][1]] + [finger[2] for finger in resolved]
                    for net in nets:
                        uses[net] = uses.get(net, 0) + 1
                    for gate, *_ in resolved:
                        uses[gate] = uses.get(gate, 0) + 2
    for band in plan:
        uses[band.body] = uses.get(band.body, 0) + 2
    return {net for net, count in uses.items() if count > 1 or net in ports}


def draw(painter, kit, device_map, circuit, plan, through, probes=(), right=(), pairs=(), noisy=(), shielded=(),
         places=(), left=(), quiet=()):
    """The cell: bands bottom up, each a ring around tiers of blocks
    side by side; every net with more than one track gets a met3 trunk
    with a via2 on each. Nets in through run the cell's full height,
    those in places stand at a fixed x, and those in right take the
    rightmost place they can; ports are pinned on their trunks, those
    in left on a met4 stub out to the left edge, and probes labelled."""
    count_fingers(plan, circuit)
    devices = {device.name: device for device in circuit.devices}
    ports = set(circuit.ports)
    contacted = needs_contact(plan, circuit, ports)
    layout = painter.cell.layout()

    # every block drawn once, at its own origin
    drawn_tiers = []
    for band in plan:
        tiers = []
        for tier in band.tiers:
            drawn_blocks = []
            for block in tier:
                child = layout.create_cell(f"{painter.cell.name}_{block.name}")
                local = type(painter)(child, painter.layers)
                if isinstance(block, Resistors):
                    unit = device_map[devices[block.chain[0]].role]
                    drawn = draw_resistor_block(local, kit, unit, block, devices, contacted, band.body)
                else:
                    rows = [[fingers(tokens, devices, band.body) for tokens in segments(row)] for row in block.rows]
                    unit = block_unit(block, rows, devices, device_map)
                    drawn = draw_mos_block(local, kit, unit, rows, contacted, block.channels)
                drawn_blocks.append((child, drawn))
            tiers.append(drawn_blocks)
        drawn_tiers.append(tiers)
    gap = nm(BLOCK_GAP)
    cell_width = max(sum(drawn.extent.width() for _, drawn in drawn_blocks) + gap * (len(drawn_blocks) - 1)
                     for tiers in drawn_tiers for drawn_blocks in tiers)

    # tiers bottom up, the spare width shared out between the blocks;
    # tracks reach halfway to the next block or to the ring
    tracks, rings = [], []
    y = 0
    clear = nm(RING_CLEAR)
    spacing_rule = nm(kit.RULES["met2_spacing"])
    for band_number, (band, tiers) in enumerate(zip(plan, drawn_tiers)):
        bottom = y
        for drawn_blocks in tiers:
            used = sum(drawn.extent.width() for _, drawn in drawn_blocks)
            spacing = snap((cell_width - used) // (len(drawn_blocks) - 1)) if len(drawn_blocks) > 1 else 0
            x, height = 0, max(drawn.extent.height() for _, drawn in drawn_blocks)
            limits = []
            for number, (child, drawn) in enumerate(drawn_blocks):
                shift = kdb.Trans(x - drawn.extent.left, y - drawn.extent.bottom)
                painter.cell.insert(kdb.CellInstArray(child.cell_index(), shift))
                placed = drawn.extent.transformed(shift)
                left_limit = snap(-clear // 2) if number == 0 else limits[-1][1] + spacing_rule
                right_limit = (cell_width + clear // 2 if number == len(drawn_blocks) - 1
                               else snap(placed.right + spacing // 2 - spacing_rule // 2))
                limits.append((left_limit, right_limit))
                for track in drawn.tracks:
                    low, high = track.low + shift.disp.x, track.high + shift.disp.x
                    reach_low = min(low, left_limit) if track.sides != "right" else low
                    reach_high = max(high, right_limit) if track.sides != "left" else high
                    moved = Track(track.net, track.y + shift.disp.y, reach_low, reach_high, (low, high), track.sides)
                    tracks.append(moved)
                x = placed.right + spacing
            y += height + nm(TIER_GAP)
        y -= nm(TIER_GAP)
        inner = kdb.Box(0, bottom, cell_width, y)
        ring = guardring.draw_ring(painter, kit, inner.enlarged(clear, clear), band.ring, band.body)
        rings.append(ring)
        following = plan[band_number + 1].ring if band_number + 1 < len(plan) else None
        band_gap = nm(WELL_GAP) if band.ring == following == "n+" else nm(BAND_GAP)
        y = ring.outer.top + band_gap + clear + nm(kit.RING_WIDTH) + nm(kit.RING_PITCH)
    painter.cell.flatten(-1, True)
    return join(painter, kit, tracks, rings, ports, set(through), set(probes), set(right), pairs, set(noisy),
                {net for pair in pairs for net in pair if pair in shielded or pair[::-1] in shielded},
                places, list(left), set(quiet))


def block_unit(block, rows, devices, device_map):
    """The one unit that every finger of a block shares."""
    found = set()
    for row in rows:
        for diffusion in row:
            for _, _, _, device in diffusion:
                if device is not None:
                    role = devices[device].role
                    if role not in device_map:
                        raise GeneratorError(f"role {role!r} of {device} is not in the device map")
                    found.add(device_map[role])
    if len(found) != 1:
        raise GeneratorError(f"block {block.name} mixes units {', '.join(sorted(map(str, found)))}")
    return found.pop()


def join(painter, kit, tracks, rings, ports, through, probes, right, pairs=(), noisy=(), shielded=(), places=(),
         left=(), quiet=()):
    """met3 trunks over the tracks of each net with a via2 on each, in as
    few pieces as the tracks allow; met4 bridges join the pieces of a
    signal, the rings those of a supply. The main pieces of each pair
    run side by side, and a noisy net keeps a free place between its
    trunk and any net of a pair or any quiet net; a shielded pair gets
    a supply trunk in the place on either side, tied to a ring that it
    crosses. Each place holds a main piece of its net at a fixed x from
    the cell's left edge, with the tracks that it reaches."""
    rules = kit.RULES
    margin = nm(TRUNK_MARGIN)
    extent = painter.cell.bbox()
    by_net = {}
    for track in tracks:
        by_net.setdefault(track.net, []).append(track)
    supplies = {ring.net for ring in rings}
    missing = [net for net in ports if net not in by_net]
    if missing:
        raise GeneratorError(f"ports {', '.join(sorted(missing))} reach no track")
    wanted = [net for net, found in by_net.items() if len(found) > 1 or net in ports or net in supplies]

    # Only the nets that run the full height reach the cell's edges; the
    # others stop short, so that a neighbour abutted mirrored meets none.
    inside = extent.enlarged(0, -nm(EDGE_CLEAR))

    placed = []    # (x, low, high, net) of every trunk piece
    pitch = nm(TRUNK_PITCH)
    paired = {net: partner for pair in pairs for net, partner in (pair, pair[::-1])}
    sensitive = set(paired) | set(quiet)

    def free(x, low, high, net):
        for other, other_low, other_high, other_net in placed:
            if high + pitch <= other_low or low - pitch >= other_high:
                continue
            apart = pitch
            if (net in noisy and other_net in sensitive) or (net in sensitive and other_net in noisy):
                apart = 2 * pitch
            if abs(x - other) < apart:
                return False
        return True

    def shields(first, second, low, high):
        """Supply trunks in the places either side of a pair, each tied
        to a ring side that it crosses, or None where there is no room."""
        found = []
        for guard_x in (min(first, second) - pitch, max(first, second) + pitch):
            tied = [ring for ring in rings if ring.centre.left < guard_x < ring.centre.right
                    and any(low < side < high for side in (ring.centre.bottom, ring.centre.top))]
            tied.sort(key=lambda ring: ring.kind != "p+")
            if not tied or not free(guard_x, low, high, tied[0].net):
                return None
            found.append((guard_x, low, high, tied[0].net))
        return found

    # Places first: a through or feed trunk runs the full height at its
    # x, a local one spans the tracks that it reaches; a net may have
    # more than one place.
    trunks = {}
    fixed = {}
    pinned = {}
    kinds = ("through", "local", "feed")
    for place in places:
        x = extent.left + nm(place.x)
        if place.kind not in kinds:
            raise GeneratorError(f"the place of {place.net} is of no kind {place.kind!r}")
        if not extent.left < x < extent.right:
            raise GeneratorError(f"the place of {place.net} at {place.x:.3f} um lies outside the cell")
        if place.kind == "through" and place.net not in ports:
            raise GeneratorError(f"the through place of {place.net} names no port of the cell")
        if place.kind == "local" and place.net not in by_net:
            raise GeneratorError(f"the local place of {place.net} names no net with tracks")
        if place.kind == "feed" and (place.net in by_net or place.net in ports):
            raise GeneratorError(f"the {place.kind} place of {place.net} names a net of the cell")
        low, high = extent.bottom, extent.top
        if place.kind == "local":
            ys = [track.y for track in by_net[place.net] if track.low + margin <= x <= track.high - margin]
            if not ys:
                raise GeneratorError(f"the local place of {place.net} at {place.x:.3f} um reaches none of its tracks")
            reach_y = nm(BRIDGE_REACH) if len(ys) < len(by_net[place.net]) else 0
            low, high = max(min(ys) - reach_y, inside.bottom), min(max(ys) + reach_y, inside.top)
            if high - low < nm(TRUNK_LENGTH):
                middle = (low + high) // 2
                low, high = middle - nm(TRUNK_LENGTH) // 2, middle + nm(TRUNK_LENGTH) // 2
        if not free(x, low, high, place.net):
            raise GeneratorError(f"the place of {place.net} at {place.x:.3f} um is within a pitch of another")
        placed.append((x, low, high, place.net))
        if place.kind == "local":
            fixed.setdefault(place.net, []).insert(0, (x, low, high))
        if place.kind == "through":
            fixed.setdefault(place.net, []).append((x, low, high))
        if place.kind == "feed":
            trunks.setdefault(place.net, []).append((x, low, high, [], "main"))
        if place.kind in ("through", "feed"):
            pinned.setdefault(place.net, []).append(x)
    halves = sorted(net for net in fixed if net in paired and paired[net] not in fixed)
    if halves:
        raise GeneratorError(f"{', '.join(halves)} have a place and their partners none")

    # Each net's main piece reaches all of its tracks, or the full
    # height; the other pieces reach their own tracks and a bridge to
    # the main piece, or for a supply the ring around them. A net with
    # places has its main pieces there, each with the tracks that it
    # reaches and no earlier one took, the local ones first.
    needs = []
    for net in wanted:
        ys = [track.y for track in by_net[net]]
        full = net in through or net in supplies
        rest = list(by_net[net])
        for x, low, high in fixed.get(net, []):
            reached = [track for track in rest if track.low + margin <= x <= track.high - margin
                       and low <= track.y <= high]
            rest = [track for track in rest if track not in reached]
            trunks.setdefault(net, []).append((x, low, high, reached, "main"))
        groups = sorted(cover(rest, margin), key=len, reverse=True)
        for number, group in enumerate(groups, 1 if net in fixed else 0):
            group_ys = [track.y for track in group]
            around = [[ring for ring in rings if ring.net == net and ring.centre.bottom < y < ring.centre.top]
                      for y in group_ys]
            bridged = "main" if number == 0 else "ring"
            if number == 0 and full:
                low, high = extent.bottom, extent.top
            elif number == 0:
                low = max(min(ys) - (nm(BRIDGE_REACH) if len(groups) > 1 else 0), inside.bottom)
                high = min(max(ys) + (nm(BRIDGE_REACH) if len(groups) > 1 else 0), inside.top)
            elif net in supplies and all(around):
                low = max(min(ring[0].centre.bottom for ring in around) - nm(PATCH), inside.bottom)
                high = min(max(ring[0].centre.top for ring in around) + nm(PATCH), inside.top)
            else:
                reach_y = nm(BRIDGE_REACH)
                low = max(min(group_ys) - reach_y, inside.bottom)
                high = min(max(group_ys) + reach_y, inside.top)
                bridged = "bridge"
            if high - low < nm(TRUNK_LENGTH):
                middle = (low + high) // 2
                low, high = middle - nm(TRUNK_LENGTH) // 2, middle + nm(TRUNK_LENGTH) // 2
            needs.append((net, group, window(group, margin), low, high, bridged))

    # narrowest window first, at the place that the others want least;
    # a pair's main pieces together, at the narrower one's turn
    needs.sort(key=lambda need: need[2][1] - need[2][0])
    mains = {need[0]: need for need in needs if need[5] == "main"}
    done = set()
    for number, need in enumerate(needs):
        net, group, (low_x, high_x), low, high, bridged = need
        if (net, bridged, id(group)) in done:
            continue
        later = [(window_x, other_low, other_high) for _, _, window_x, other_low, other_high, _ in needs[number + 1:]
                 if other_low < high and other_high > low]
        partner = paired.get(net) if bridged == "main" else None
        mate = mains.get(partner)
        best = None
        for x in range(snap(low_x + 4), high_x + 1, 20):
            if not free(x, low, high, net):
                continue
            beside, guards = [None], []
            if mate:
                placed.append((x, low, high, net))
                beside = [side for side in (x + pitch, x - pitch)
                          if mate[2][0] <= side <= mate[2][1] and free(side, mate[3], mate[4], partner)]
                if beside and net in shielded:
                    guards = shields(x, beside[0], min(low, mate[3]), max(high, mate[4]))
                    if guards is None:
                        beside = []
                placed.pop()
                if not beside:
                    continue
            demand = sum(1 for (left_x, right_x), _, _ in later if left_x - pitch < x < right_x + pitch)
            edge = -x if net in right else x
            if best is None or (demand, edge) < best[0]:
                best = ((demand, edge), x, beside[0], guards)
        if best is None:
            raise GeneratorError(f"no room for a trunk of {net}{' beside ' + partner if mate else ''} between "
                                 f"{low_x / 1000:.2f} and {high_x / 1000:.2f} um")
        _, x, side, guards = best
        placed.append((x, low, high, net))
        trunks.setdefault(net, []).append((x, low, high, group, bridged))
        if mate:
            placed.append((side, mate[3], mate[4], partner))
            trunks.setdefault(partner, []).append((side, mate[3], mate[4], mate[1], "main"))
            done.add((partner, "main", id(mate[1])))
        for guard_x, guard_low, guard_high, supply in guards:
            placed.append((guard_x, guard_low, guard_high, supply))
            trunks.setdefault(supply, []).append((guard_x, guard_low, guard_high, [], "shield"))

    # met3 pieces, via2 on the tracks, and the supplies' ring joints;
    # a trunk with a place is pinned over its full height
    via2, via3, via = nm(rules["via2_size"]), nm(rules["via3_size"]), nm(rules["via_size"])
    trunk_width = nm(TRUNK_WIDTH)
    for net, pieces in trunks.items():
        end = nm(rules["met3_via2_end"]) + via2 // 2
        for x, low, high, group, _ in pieces:
            joints = [ring_y for ring in rings if ring.net == net and ring.centre.left < x < ring.centre.right
                      for ring_y in (ring.centre.bottom, ring.centre.top) if low < ring_y < high]
            ys = [track.y for track in group] + joints
            box = kdb.Box(x - trunk_width // 2, min([low] + [y - end for y in ys]),
                          x + trunk_width // 2, max([high] + [y + end for y in ys]))
            painter.box("met3", box)
            for track in group:
                painter.box("via2", rect(x, track.y, via2, via2))
                extend(painter, track, x, nm(rules["met2_via2_end"]) + via2 // 2)
            for ring_y in joints:
                painter.box("via", rect(x, ring_y, via, via))
                painter.box("met2", rect(x, ring_y, nm(PATCH), nm(PATCH)))
                painter.box("via2", rect(x, ring_y, via2, via2))
        x, low, high, *_ = next((piece for piece in pieces if piece[4] == "main"), pieces[0])
        label = kdb.Box(x - trunk_width // 2, high - trunk_width, x + trunk_width // 2, high)
        if net in left:
            continue
        if net in pinned:
            for x in pinned[net]:
                painter.label("met3", kdb.Box(x - trunk_width // 2, extent.bottom, x + trunk_width // 2, extent.top),
                              net)
        elif net in ports:
            painter.label("met3", label, net)
        elif net in probes:
            painter.text("met3", label, net)

    # met4 bridges from the main piece of a signal to each other piece
    bridges = []   # (y, left, right)
    clearance = nm(TRUNK_WIDTH) + nm(rules["met4_spacing"])

    def open_row(c, left_x, right_x):
        return all(abs(c - other) >= clearance or right_x + clearance <= other_left or left_x - clearance >= other_right
                   for other, other_left, other_right in bridges)

    for net, pieces in trunks.items():
        main = next(piece for piece in pieces if piece[4] == "main")
        for x, low, high, group, kind in pieces:
            if kind != "bridge":
                continue
            left_x, right_end = min(x, main[0]) - trunk_width // 2, max(x, main[0]) + trunk_width // 2
            top = min(high, main[2]) - trunk_width
            bottom = max(low, main[1]) + trunk_width
            y = next((c for c in range(bottom, top, 10) if open_row(c, left_x, right_end)), None)
            if y is None:
                raise GeneratorError(f"no room for a met4 bridge of {net}")
            bridges.append((y, left_x, right_end))
            painter.box("met4", kdb.Box(left_x, y - trunk_width // 2, right_end, y + trunk_width // 2))
            painter.box("via3", rect(x, y, via3, via3))
            painter.box("via3", rect(main[0], y, via3, via3))

    # met4 stubs from the left nets' main pieces out to the left edge,
    # pinned there, each as near the middle of its piece as room allows
    for net in left:
        if net not in trunks:
            raise GeneratorError(f"{net} has no trunk to bring out to the left edge")
        x, low, high, *_ = next(piece for piece in trunks[net] if piece[4] == "main")
        middle = (low + high) // 2
        room = range(0, (high - low) // 2 - trunk_width, 10)
        y = next((c for step in room for c in (middle - step, middle + step)
                  if open_row(c, extent.left, x + trunk_width // 2)), None)
        if y is None:
            raise GeneratorError(f"no room for a met4 stub of {net} to the left edge")
        bridges.append((y, extent.left, x + trunk_width // 2))
        stub = kdb.Box(extent.left, y - trunk_width // 2, x + trunk_width // 2, y + trunk_width // 2)
        painter.box("met4", stub)
        painter.box("via3", rect(x, y, via3, via3))
        painter.label("met4", stub, net)

    unlabelled = [net for net in probes if net not in trunks]
    if unlabelled:
        raise GeneratorError(f"probed nets {', '.join(unlabelled)} have no trunk to label")
    return trunks


def extend(painter, track, x, end):
    """met2 from a track's drawn part out to a via2 beyond it."""
    if track.drawn is None:
        return
    low, high = track.drawn
    half = nm(TRACK_WIDTH) // 2
    if x - end < low:
        painter.box("met2", kdb.Box(x - end, track.y - half, low, track.y + half))
    if x + end > high:
        painter.box("met2", kdb.Box(high, track.y - half, x + end, track.y + half))


def window(group, margin):
    return max(track.low for track in group) + margin, min(track.high for track in group) - margin


def cover(found, margin):
    """Tracks of a net in groups that one trunk can reach each, so few
    groups as a greedy pass from the left finds."""
    groups, rest = [], sorted(found, key=lambda track: (track.high, track.low))
    while rest:
        group = [track for track in rest if track.low + margin <= rest[0].high - margin]
        groups.append(group)
        rest = [track for track in rest if track not in group]
    return groups
