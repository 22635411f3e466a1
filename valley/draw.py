# Kit layers from placement and routing

from valley.access import rails
from valley.route import diffusion_span
from valley.shapes import Label, Layout, Rect
from valley.tech import TAP_PROFILE, TEMPLATE, rule, snap


def _frame(layout, template):
    width, height = layout.width, layout.height
    layout.add("areaid.sc", Rect.of(0, 0, width, height))
    bottom, top = rails(width, template)
    layout.add("met1", bottom, "VGND")
    layout.add("met1", top, "VPWR")
    half = template.rail_li1 / 2
    layout.add("li1", Rect.of(0, -half, width, half), "VGND")
    layout.add("li1", Rect.of(0, height - half, width, height + half), "VPWR")

    # join li1 and met1 rails on every track
    contact = rule("ct.1") / 2
    for x in template.li1_tracks(round(width / template.site_width)):
        layout.add("mcon", Rect.of(x - contact, -contact, x + contact, contact), "VGND")
        layout.add("mcon", Rect.of(x - contact, height - contact, x + contact, height + contact), "VPWR")

    well_low, well_high = template.nwell
    layout.add("nwell", Rect.of(-template.nwell_overhang, well_low, width + template.nwell_overhang, well_high), "VPB")

    # supply labels and pins
    x = template.track_x(0)
    layout.labels.append(Label("met1.label", "VGND", x, 0.0))
    layout.labels.append(Label("met1.label", "VPWR", x, height))
    layout.add("met1.pin", bottom)
    layout.add("met1.pin", top)
    layout.labels.append(Label("nwell.label", "VPB", x, height))
    layout.add("nwell.pin", Rect.of(x - contact, height - contact, x + contact, height + contact))
    layout.labels.append(Label("pwell.label", "VNB", x, 0.0))
    layout.add("pwell.pin", Rect.of(x - contact, -contact, x + contact, contact))
    layout.pins.update({"VGND": bottom, "VPWR": top})


def _band(layout, layer, span):
    layout.add(layer, Rect.of(0, span[0], layout.width, span[1]))


def draw_tap(cell, template=TEMPLATE, profile=TAP_PROFILE):
    width = snap(profile.sites * template.site_width)
    layout = Layout(cell.name, width, template.height, "tap")
    _frame(layout, template)
    x = snap(width / 2)
    contact = rule("licon.1") / 2
    over = rule("li.5")

    # p tap to VGND, n tap to VPWR, each with a licon in its middle
    for span, tap_width, net, edge in ((profile.p_tap, profile.p_width, "VGND", 0.0),
                                       (profile.n_tap, profile.n_width, "VPWR", template.height)):
        half = tap_width / 2
        layout.add("tap", Rect.of(x - half, span[0], x + half, span[1]), net)
        middle = snap((span[0] + span[1]) / 2)
        licon = Rect.of(x - contact, middle - contact, x + contact, middle + contact)
        layout.add("licon", licon, net)
        if edge == 0.0:
            layout.add("li1", Rect.of(x - contact, edge, x + contact, licon.y1 + over), net)
        else:
            layout.add("li1", Rect.of(x - contact, licon.y0 - over, x + contact, edge), net)

    for span in profile.nsdm:
        _band(layout, "nsdm", span)
    for span in profile.psdm:
        _band(layout, "psdm", span)

    # hvtp across the tap so that diagonal neighbours never meet at a corner
    _band(layout, "hvtp", template.hvtp)
    return layout


def draw_fill(cell, template=TEMPLATE):
    # rails, well and the logic cells' implant and hvtp bands, so that a filler abuts as a logic cell does
    layout = Layout(cell.name, template.site_width, template.height, "fill")
    _frame(layout, template)
    _band(layout, "nsdm", template.nsdm)
    _band(layout, "psdm", template.psdm)
    _band(layout, "hvtp", template.hvtp)
    return layout


def draw(placement, routing=None, template=TEMPLATE):
    cell = placement.cell
    if placement.role == "tap":
        return draw_tap(cell, template)
    if placement.role == "fill":
        return draw_fill(cell, template)
    layout = Layout(cell.name, routing.width, template.height, "logic")
    layout.picks = dict(placement.picks)
    _frame(layout, template)

    # diffusion of each device, from contact to contact
    for diffusion in placement.diffusions:
        low, high = diffusion_span(diffusion.row, diffusion.device.w, template)
        layout.add("diff", Rect.of(diffusion.left, low, diffusion.right, high))

    # gate lines, through both rows or from one row to the contact row
    half_l = rule("device.l") / 2
    cap = rule("poly.8")
    pad_low, pad_high = template.poly_pad
    for column in placement.columns:
        if column.kind != "gate":
            continue
        low = diffusion_span("n", column.n.w, template)[0] - cap if column.n else pad_low
        high = diffusion_span("p", column.p.w, template)[1] + cap if column.p else pad_high
        layout.add("poly", Rect.of(column.x - half_l, low, column.x + half_l, high), column.gate)

    for net, rect in routing.poly:
        layout.add("poly", rect, net)
    for net, rect in routing.diff_licon + routing.poly_licon:
        layout.add("licon", rect, net)
    for net, rect in routing.li1:
        layout.add("li1", rect, net)
    for net, rect in routing.mcon:
        layout.add("mcon", rect, net)
    for net, rect in routing.met1:
        layout.add("met1", rect, net)

    # implants, npc and the hvtp band
    _band(layout, "nsdm", template.nsdm)
    _band(layout, "psdm", template.psdm)
    if routing.poly_licon:
        _band(layout, "npc", template.npc)
    if any(pick.hvt for pick in placement.picks.values()):
        _band(layout, "hvtp", template.hvtp)

    # signal pins on their tracks
    for net, rect in routing.pins.items():
        layout.add("li1.pin", rect)
        layout.labels.append(Label("li1.label", net, snap((rect.x0 + rect.x1) / 2), snap((rect.y0 + rect.y1) / 2)))
        layout.pins[net] = rect
    return layout
