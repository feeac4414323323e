from __future__ import annotations

from dataclasses import dataclass

from mosaic_gain.layout import rules as r
from mosaic_gain.layout.primitives import (
    Box, Canvas, LayoutError, Plate, Riser, contact_column, contact_row, draw_riser, snap,
)

# The contacted source and drain regions are drawn wider than licon.11 asks, so that
# the met1 risers above them keep m1.2 at the shortest gate of the kit's lvt pfet.
SD_LENGTH = r.LICON_SIZE + 2 * 95
END_LENGTH = snap(r.LICON_TO_GATE + r.LICON_SIZE + r.DIFF_ENCLOSE_LICON_END + r.GRID)
HEAD_GAP = 300  # diffusion edge to gate contact, above licon.9 with psd.5a
TAP_GAP = 300  # diffusion to well tap, above difftap.3 so the implants meet halfway


@dataclass(frozen=True)
class Gate:
    net: str
    dummy: bool = False


@dataclass(frozen=True)
class Strip:
    """One diffusion with its gates side by side; a pfet strip sits in its own n-well."""

    pmos: bool
    width: int
    length: int
    gates: tuple[Gate, ...]
    diffusions: tuple[str, ...]
    well: str | None = None

    def __post_init__(self) -> None:
        if len(self.diffusions) != len(self.gates) + 1:
            raise LayoutError("a strip needs one more source or drain region than gates")
        if self.pmos and self.well is None:
            raise LayoutError("a pfet strip needs the net of its n-well")
        if self.pmos and self.length < r.PFET_LVT_LENGTH:
            raise LayoutError(f"pfet_01v8_lvt length {self.length} nm is below poly.1b ({r.PFET_LVT_LENGTH} nm)")
        if self.width < 2 * r.DIFF_ENCLOSE_LICON_END + r.LICON_SIZE:
            raise LayoutError(f"finger width {self.width} nm leaves no room for a contact")
        if self.width % r.GRID or self.length % r.GRID:
            raise LayoutError("finger width and length must lie on the 5 nm grid")
        for index, gate in enumerate(self.gates):
            if gate.dummy and index not in (0, len(self.gates) - 1):
                raise LayoutError("only one dummy finger is drawn at each end of a strip")
            if gate.dummy and gate.net != self.diffusions[0 if index == 0 else -1]:
                raise LayoutError("a dummy gate is tied to the net of the outer region beside it")

    @property
    def pitch(self) -> int:
        return self.length + SD_LENGTH

    @property
    def diffusion_length(self) -> int:
        return 2 * END_LENGTH + len(self.gates) * self.length + (len(self.gates) - 1) * SD_LENGTH

    @property
    def span(self) -> int:
        """Drawn x extent from the left well tap (or diffusion) to the right one."""
        taps = 2 * (TAP_GAP + TAP_WIDTH) if self.pmos else 0
        return self.diffusion_length + taps


TAP_WIDTH = r.LICON_SIZE + 2 * r.TAP_ENCLOSE_LICON


@dataclass
class DrawnStrip:
    risers: list[Riser]
    plates: list[Plate]


def _column(canvas: Canvas, x: int, y0: int, y1: int, enclosure: int, net: str, riser_top: int,
            li_bottom: int | None = None) -> Riser:
    """Contacts of one region up to met1, and its riser."""
    cuts = contact_column(canvas, x, y0 + enclosure, y1 - enclosure, r.LICON, r.LICON_SIZE, r.LICON_SPACE)
    li = Box(x - r.LICON_SIZE // 2, cuts[0] - r.LI_ENCLOSE_LICON_END, x + r.LICON_SIZE // 2,
             cuts[-1] + r.LICON_SIZE + r.LI_ENCLOSE_LICON_END)
    mcons = contact_column(canvas, x, li.y0, li.y1, r.MCON, r.MCON_SIZE, r.MCON_SPACE)
    if li_bottom is not None:
        li = Box(li.x0, li_bottom, li.x1, li.y1)
    canvas.rect(r.LI, li)
    riser = Riser(net, x, mcons[0] - r.MET1_ENCLOSE_MCON_END, riser_top)
    draw_riser(canvas, riser)
    return riser


def draw_strip(canvas: Canvas, strip: Strip, x0: int, y0: int, riser_top: int, plate_bottom: int) -> DrawnStrip:
    """Draw a strip whose left edge (well tap or diffusion) is at x0 and whose diffusion starts at y0."""
    top = y0 + strip.width
    diff_x0 = x0 + (TAP_GAP + TAP_WIDTH if strip.pmos else 0)
    diffusion = Box(diff_x0, y0, diff_x0 + strip.diffusion_length, top)
    canvas.rect(r.DIFF, diffusion)
    risers: list[Riser] = []
    plates: list[Plate] = []

    gate_x0 = [diff_x0 + END_LENGTH + index * strip.pitch for index in range(len(strip.gates))]
    centres = [diff_x0 + r.DIFF_ENCLOSE_LICON_END + r.LICON_SIZE // 2]
    centres += [x + strip.length + SD_LENGTH // 2 for x in gate_x0[:-1]]
    centres += [diffusion.x1 - r.DIFF_ENCLOSE_LICON_END - r.LICON_SIZE // 2]

    # GATES
    head_y1 = y0 - HEAD_GAP
    head_y0 = head_y1 - r.LICON_SIZE
    head_centre = head_y0 + r.LICON_SIZE // 2
    head_li = (head_y0 - r.LI_ENCLOSE_LICON_END, head_y1 + r.LI_ENCLOSE_LICON_END)
    for x in gate_x0:
        canvas.rect(r.POLY, Box(x, head_y0 - r.POLY_ENCLOSE_LICON_END, x + strip.length, top + r.POLY_ENDCAP))
        contact_row(canvas, head_centre, x + r.POLY_ENCLOSE_LICON, x + strip.length - r.POLY_ENCLOSE_LICON,
                    r.LICON, r.LICON_SIZE, r.LICON_SPACE)
    canvas.rect(r.NPC, Box(gate_x0[0] - r.NPC_ENCLOSE_LICON, head_y0 - r.NPC_ENCLOSE_LICON,
                           gate_x0[-1] + strip.length + r.NPC_ENCLOSE_LICON, head_y1 + r.NPC_ENCLOSE_LICON))

    # runs of live gates on one net share an li bar and a met1 plate
    runs: list[list[int]] = []
    for index, gate in enumerate(strip.gates):
        if gate.dummy:
            continue
        if runs and runs[-1][-1] == index - 1 and strip.gates[runs[-1][-1]].net == gate.net:
            runs[-1].append(index)
        else:
            runs.append([index])
    for run in runs:
        left, right = gate_x0[run[0]], gate_x0[run[-1]] + strip.length
        canvas.rect(r.LI, Box(left, head_li[0], right, head_li[1]))
        mcon_x = [gate_x0[index] + strip.length // 2 for index in run]
        for x in mcon_x:
            canvas.rect(r.MCON, Box(x - r.MCON_SIZE // 2, head_y0, x + r.MCON_SIZE // 2, head_y1))
        plate = Box(mcon_x[0] - r.MCON_SIZE // 2 - r.MET1_ENCLOSE_MCON_END, plate_bottom,
                    mcon_x[-1] + r.MCON_SIZE // 2 + r.MET1_ENCLOSE_MCON_END, head_y1 + r.MET1_ENCLOSE_MCON_END)
        canvas.rect(r.MET1, plate)
        plates.append(Plate(strip.gates[run[0]].net, plate))

    # SOURCE AND DRAIN
    for index, (x, net) in enumerate(zip(centres, strip.diffusions)):
        outer = index in (0, len(centres) - 1)
        dummy = outer and strip.gates[0 if index == 0 else -1].dummy
        risers.append(_column(canvas, x, y0, top, r.DIFF_ENCLOSE_LICON_END, net, riser_top,
                              li_bottom=head_li[0] if dummy else None))
        if dummy:
            gate = gate_x0[0] if index == 0 else gate_x0[-1]
            bar = Box(min(x - r.LICON_SIZE // 2, gate), head_li[0], max(x + r.LICON_SIZE // 2, gate + strip.length), head_li[1])
            canvas.rect(r.LI, bar)

    # IMPLANTS AND WELL
    implant = r.PSDM if strip.pmos else r.NSDM
    if strip.pmos:
        half_gap = TAP_GAP // 2
        canvas.rect(implant, Box(diffusion.x0 - half_gap, y0 - r.IMPLANT_ENCLOSE_DIFF,
                                 diffusion.x1 + half_gap, top + r.IMPLANT_ENCLOSE_DIFF))
        taps = [Box(x0, y0, x0 + TAP_WIDTH, top),
                Box(diffusion.x1 + TAP_GAP, y0, diffusion.x1 + TAP_GAP + TAP_WIDTH, top)]
        for tap, inner in zip(taps, (diffusion.x0 - half_gap, diffusion.x1 + half_gap)):
            canvas.rect(r.TAP, tap)
            far = tap.x0 - r.IMPLANT_ENCLOSE_DIFF if inner > tap.x1 else tap.x1 + r.IMPLANT_ENCLOSE_DIFF
            canvas.rect(r.NSDM, Box(min(far, inner), y0 - r.IMPLANT_ENCLOSE_DIFF,
                                    max(far, inner), top + r.IMPLANT_ENCLOSE_DIFF))
            risers.append(_column(canvas, (tap.x0 + tap.x1) // 2, y0, top, r.TAP_ENCLOSE_LICON, strip.well,
                                  riser_top))
        canvas.rect(r.NWELL, Box(taps[0].x0, y0, taps[1].x1, top).grown(r.NWELL_ENCLOSE_NTAP))
    else:
        canvas.rect(implant, diffusion.grown(r.IMPLANT_ENCLOSE_DIFF))
    canvas.rect(r.LVTN, diffusion.grown(r.LVTN_ENCLOSE_GATE))

    return DrawnStrip(risers, plates)
