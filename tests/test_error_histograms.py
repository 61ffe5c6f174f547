import math

import numpy as np
import pytest

from caswing import plots
from caswing.plots import PlotError

RUN = "plan `ci` (ci.toml, sha256 d5782e605bcf), commit 1a3024e1d3ee, 2026-12-20 00:12 UTC"


def samples():
    # Above threshold 1 to 30%, two past the 20% axis; below 0.001 to 0.1 decade; two points under the floor
    rng = np.random.default_rng(5)
    result = []
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for corner in ("tt", "ff"):
            above = np.array([True] * 60 + [False] * 60)
            error = np.concatenate([rng.uniform(0.0, 6.0, 60), rng.uniform(0.0, 0.06, 60)])
            result.append((device, corner, above, error))
    device, corner, above, error = result[0]
    error[:2] = (25.0, 31.0)
    error[-2:] = math.nan
    return result


def footer(drawing):
    found, = [text for text in drawing.texts if "Run:" in text.get_text()]
    return found


def test_two_pngs_written(tmp_path):
    paths = plots.error_histograms(samples(), tmp_path, RUN)
    assert [path.name for path in paths] == ["error_above.png", "error_below.png"]
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG\r\n\x1a\n") and len(data) < 150_000


@pytest.mark.parametrize("region, bound, label", [("above", 5.0, "bound 5%"), ("below", 0.05, "bound 0.05 dec")])
def test_bound_drawn_and_labelled(region, bound, label):
    drawing = plots.error_figure(samples(), region, RUN)
    panel, = drawing.axes
    lines = [line for line in panel.get_lines() if list(line.get_xdata()) == [bound, bound]]
    assert len(lines) == 1 and lines[0].get_label() == label
    assert label in [text.get_text() for text in panel.get_legend().get_texts()]
    assert panel.get_yscale() == "log"
    assert "corners pooled (ff, tt)" in drawing.get_suptitle()


def test_points_past_the_axis_counted_in_the_last_bin():
    drawing = plots.error_figure(samples(), "above", RUN)
    text = footer(drawing).get_text()
    assert text.startswith("2 points past 20% are drawn in the last bin. 0 points under the 10 pA floor")
    assert text.endswith(f"Run: {RUN}.")

    # One filled outline a device, stacked; the first device holds both in its last bin.
    panel, = drawing.axes
    assert len(panel.patches) == 2
    last = {height for x, height in panel.patches[0].get_xy() if x in (19.5, 20.0)}
    assert 2.0 in last


def test_under_floor_counted_below():
    text = footer(plots.error_figure(samples(), "below", RUN)).get_text()
    assert text.startswith("No point lies past 0.2 dec. 2 points under the 10 pA floor are counted and not drawn.")


def test_footer_and_panel_apart():
    drawing = plots.error_figure(samples(), "above", RUN)
    drawing.canvas.draw()
    renderer = drawing.canvas.get_renderer()
    page = drawing.bbox
    boxes = [drawing.axes[0].get_tightbbox(renderer), footer(drawing).get_window_extent(renderer),
             drawing._suptitle.get_window_extent(renderer)]
    assert not any(first.overlaps(second) for index, first in enumerate(boxes) for second in boxes[index + 1:])
    assert all(page.x0 <= box.x0 and box.x1 <= page.x1 and page.y0 <= box.y0 and box.y1 <= page.y1 for box in boxes)


@pytest.mark.parametrize("given", [[], [("sg13_lv_nmos", "tt", np.array([True, False]), np.full(2, math.nan))]])
def test_empty_sample_raises(tmp_path, given):
    with pytest.raises(PlotError, match="no judged held-out error to plot"):
        plots.error_histograms(given, tmp_path, RUN)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("sample, message", [
    (("sg13_lv_nmos", "tt", np.array([True]), np.array([-1.0])), "error -1 at point 0 is not a judged error"),
    (("sg13_lv_nmos", "tt", np.array([True]), np.array([math.inf])), "error inf at point 0"),
    (("sg13_lv_nmos", "tt", np.array([True, False]), np.array([1.0])), "unequal length"),
    (("sg13_lv_nmos", "tt", np.array([1, 0]), np.array([1.0, 2.0])), "not bool and float"),
    (("sg13_lv_nmos", "tt", np.array([True])), "not a group of device, corner, region and error"),
])
def test_garbled_sample_raises(sample, message):
    with pytest.raises(PlotError, match=message):
        plots.error_figure([sample], "above", RUN)


def test_region_without_a_judged_point_says_so():
    drawing = plots.error_figure([("sg13_lv_nmos", "tt", np.array([True, False]), np.array([1.0, math.nan]))],
                                 "below", RUN)
    assert "No judged point below threshold" in [text.get_text() for text in drawing.axes[0].texts]
    assert footer(drawing).get_text().startswith("No point lies past 0.2 dec. 1 point under the 10 pA floor is "
                                                 "counted and not drawn.")
