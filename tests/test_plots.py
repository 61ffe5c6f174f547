import time

import pytest

from caswing import plots, threshold
from caswing.extract import FAILED
from caswing.plots import PlotError

LATER = ("0p6", "1p2")


def row(sweep="transfer", length="1", width="1", vsb="0", held_out="no", threshold_v="0.4500", temp="25"):
    values = {
        "device": "sg13_lv_nmos", "corner": "tt", "section": "mos_tt", "temp_c": temp, "sweep": sweep,
        "length_um": length, "width_um": width, "vsb_v": vsb, "held_out": held_out, "vd_v": "0.05",
    }
    values.update({f"{method}_v": threshold_v for method in threshold.METHODS})
    values.update(spread_mv="12.0", swing_mv_per_dec="85.00", n="1.4200", psp_vth_v="0.4400")
    for tag in LATER:
        values.update({f"constant_current_vd{tag}_v": "0.4100", f"psp_vth_vd{tag}_v": "0.4000",
                       f"dibl_vd{tag}_mv_per_v": "60.0", f"n_vd{tag}": "1.4500"})
    values["failed"] = ""
    return values


def transfer_rows():
    rows = [row(length="1", threshold_v="0.4532"), row(length="0.13", threshold_v="0.5000"),
            row(length="0.15", held_out="yes", threshold_v="0.4800")]
    rows[1]["ratio_v"] = FAILED
    rows[1]["failed"] = "ratio: no fit"
    return rows


def body_rows():
    return [row(sweep="body", length="0.13", width=width, vsb=vsb, held_out="yes" if vsb == "0.45" else "no",
                threshold_v=f"{0.4 + float(width) / 10 + float(vsb) / 10:.4f}")
            for width in ("0.74", "0.42") for vsb in ("0.45", "0", "0.9")]


def of(rows, quantity="threshold", sweep="transfer"):
    return plots.series(rows, sweep, quantity, "sg13_lv_nmos", "tt", "25")


def test_transfer_series_sorted_with_gaps_and_held_out_flags():
    lines = {line.label: line for line in of(transfer_rows())}
    assert list(lines) == [method.replace("_", " ") for method in threshold.METHODS]
    assert lines["ratio"].x == (0.13, 0.15, 1.0)
    assert lines["ratio"].y[0] is None
    assert lines["ratio"].held_out == (False, True, False)
    assert lines["constant current"].y[2] == pytest.approx(453.2)


def test_later_biases_give_one_series_each():
    assert [line.label for line in of(transfer_rows(), "dibl")] == ["Vd 0.6 V", "Vd 1.2 V"]
    assert [line.label for line in of(transfer_rows(), "n")] == ["Vd 0.05 V", "Vd 0.6 V", "Vd 1.2 V"]


def test_body_series_a_width_against_vsb():
    lines = of(body_rows(), sweep="body")
    assert [line.label for line in lines] == ["W 0.42 um", "W 0.74 um"]
    assert [line.x for line in lines] == [(0.0, 0.45, 0.9)] * 2
    assert lines[0].y == pytest.approx((442.0, 487.0, 532.0))
    assert lines[1].y == pytest.approx((474.0, 519.0, 564.0))
    assert lines[1].held_out == (False, True, False)


def test_garbled_number_raises():
    rows = transfer_rows()
    rows[0]["swing_mv_per_dec"] = "8 5.00"
    with pytest.raises(PlotError, match="swing_mv_per_dec"):
        of(rows, "swing")


def test_missing_column_raises():
    rows = transfer_rows()
    del rows[2]["n_vd1p2"]
    with pytest.raises(PlotError, match="n_vd1p2"):
        of(rows, "n")


def test_repeated_x_raises():
    rows = transfer_rows() + [row(length="0.13")]
    with pytest.raises(PlotError, match="two rows"):
        of(rows)


def test_no_matching_row_raises():
    with pytest.raises(PlotError, match="no width row"):
        of(transfer_rows(), sweep="width")


def test_plot_writes_a_png(tmp_path):
    path = plots.plot(transfer_rows(), "transfer", "threshold", tmp_path / "t.png", "plan `ci`", lambda temp: False)
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert len(data) < 150_000


def test_plot_all_names_the_files(tmp_path):
    paths = plots.plot_all(transfer_rows() + body_rows(), tmp_path, "plan `ci`", lambda temp: False)
    assert [path.name for path in paths] == [f"{quantity}_{sweep}.png" for sweep in ("transfer", "body")
                                             for quantity in plots.QUANTITIES]
    assert all(path.is_file() for path in paths)


def test_extrapolated_panel_says_so():
    rows = transfer_rows() + [row(temp="150")]
    figure = plots.figure(rows, "transfer", "threshold", "plan `ci`", lambda temp: not -40 <= temp <= 125)
    titles = [panel.get_title() for panel in figure.axes]
    assert ["extrapolated" in title for title in titles] == [False, True]


def series_results():
    from caswing.series import LOW_CORRELATION, OFF_INTERSECTION, USED, Line, OwnResistance, Regression, SeriesResult
    lines = (Line(0.6, 1e-6, 7e-3, -2e-4, 0.9999, 0.02, OFF_INTERSECTION),
             Line(0.9, 1.5e-6, 6e-3, -1e-4, 0.9999, 0.001, USED),
             Line(1.2, 2e-6, 5e-3, -5e-5, 0.9999, -0.001, USED),
             Line(1.5, 2.2e-6, 4e-3, 1e-5, 0.99, float("nan"), LOW_CORRELATION))
    common = Regression(lines, -0.16, -259.4, 0.002)
    none = Regression(lines, float("nan"), float("nan"), float("nan"))
    own = OwnResistance("sg13g2_lv_nmos_rsw1", 0.72, (1.0, 10.0), (0.6, 0.9, 1.2, 1.5),
                        ((180.0, 178.0, 176.0, 174.0), (180.0, 178.0, 176.0, 174.0)), (0.9, 1.2))
    return [SeriesResult(device, "tt", 25.0, regression, regression, 100.0, (1.0, 2.0, 5.0, 10.0), 1.0,
                         (0.005, 0.05), (1e-6, 2.2e-6), 0.057, own)
            for device, regression in (("sg13_lv_nmos", common), ("sg13_lv_pmos", none))]


def test_series_lines_drawn_with_their_status():
    drawing = plots.series_figure(series_results(), "test run")
    first, second = drawing.axes
    styles = [line.get_linestyle() for line in first.get_lines() if line.get_marker() == "None"]
    assert styles == ["--", "-", "-", "--", ":"]

    # PSP's own Rs + Rd is the mean over the gate voltages used, 177 ohm here, drawn in kohm in both panels.
    for panel in (first, second):
        dotted, = [line for line in panel.get_lines() if line.get_linestyle() == ":"]
        assert list(dotted.get_ydata()) == [pytest.approx(0.177)] * 2
    cross = [line for line in first.get_lines() if line.get_marker() == "x"]
    assert len(cross) == 1 and cross[0].get_xdata()[0] == -0.16 and cross[0].get_ydata()[0] == pytest.approx(-0.2594)
    assert not [line for line in second.get_lines() if line.get_marker() == "x"]

    # Each line reads resistance, so at the shortest device it is (intercept + slope L) / current in kohm.
    dots = [line for line in first.get_lines() if line.get_marker() == "o"]
    assert dots[1].get_xdata()[0] == 1.0 and dots[1].get_ydata()[0] == pytest.approx((-1e-4 + 6e-3) / 1.5e-6 / 1e3)


def test_series_footer_and_panels_apart():
    drawing = plots.series_figure(series_results() * 3, "plan `default` (default.toml, sha256 d5782e605bcf), commit "
                                  "1a3024e1d3ee with uncommitted changes, 2026-12-20 00:12 UTC")
    drawing.canvas.draw()
    renderer = drawing.canvas.get_renderer()
    page = drawing.bbox
    # The figure's texts are its title and its footer, in that order.
    assert [text.get_text()[:5] for text in drawing.texts][1] == "Solid"
    boxes = [panel.get_tightbbox(renderer) for panel in drawing.axes] + [text.get_window_extent(renderer)
                                                                          for text in drawing.texts]
    assert boxes_apart(boxes)
    assert all(page.x0 <= box.x0 and box.x1 <= page.x1 and page.y0 <= box.y0 and box.y1 <= page.y1 for box in boxes)


def test_series_plot_of_nothing_raises():
    with pytest.raises(PlotError, match="no series results"):
        plots.series_figure([], "test run")


# fixed margins, palette and workers

def many_rows():
    # Ten panels, and for n five legend rows, more than the shipped plan's densest figure has
    rows = []
    for corner, temp in (("tt", "25"), ("ff", "-40"), ("ss", "125"), ("ff", "25"), ("ss", "25")):
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for width in ("0.42", "0.55", "0.72", "0.74", "0.84", "1", "1.12"):
                for vsb in ("0", "0.6", "1.2"):
                    one = row(sweep="body", length="0.13", width=width, vsb=vsb, temp=temp,
                              threshold_v=f"{0.4 + float(vsb) / 10:.4f}")
                    one.update(device=device, corner=corner, section=f"mos_{corner}")
                    rows.append(one)
    return rows


def boxes_apart(boxes):
    return all(not first.overlaps(second) for index, first in enumerate(boxes) for second in boxes[index + 1:])


@pytest.mark.parametrize("quantity", ["threshold", "n"])
def test_fixed_margins_keep_panels_legend_and_footer_apart(quantity):
    drawing = plots.figure(many_rows(), "body", quantity, "plan `ci`", lambda temp: False)
    drawing.canvas.draw()
    renderer = drawing.canvas.get_renderer()
    page = drawing.bbox
    panels = [panel.get_tightbbox(renderer) for panel in drawing.axes]
    # The figure's texts are its title and its footer.
    assert drawing.texts[1].get_text().startswith("Run:")
    others = [text.get_window_extent(renderer) for text in drawing.texts] + [legend.get_window_extent(renderer)
                                                                              for legend in drawing.legends]
    assert len(panels) == 10
    if quantity == "n":
        assert len(drawing.legends[0].get_texts()) == 21
    assert boxes_apart(panels + others)
    assert all(page.x0 <= box.x0 and box.x1 <= page.x1 and page.y0 <= box.y0 and box.y1 <= page.y1
               for box in panels + others)


def test_png_is_a_palette_with_exact_white_and_line_colours(tmp_path):
    from PIL import Image
    path = plots.plot(transfer_rows(), "transfer", "threshold", tmp_path / "t.png", "plan `ci`", lambda temp: False)
    image = Image.open(path)
    assert image.mode == "P"
    colours = {colour for _, colour in image.convert("RGB").getcolors(256)}
    assert (255, 255, 255) in colours
    assert (31, 119, 180) in colours and (214, 39, 40) in colours


def test_plot_all_refuses_no_workers(tmp_path):
    with pytest.raises(PlotError, match="workers must be at least 1, got 0"):
        plots.plot_all(transfer_rows(), tmp_path, "plan `ci`", lambda temp: False, workers=0)


def test_plot_all_writes_the_same_files_with_one_and_two_workers(tmp_path):
    rows = transfer_rows() + body_rows()
    one = plots.plot_all(rows, tmp_path / "one", "plan `ci`", lambda temp: temp > 125, workers=1)
    two = plots.plot_all(rows, tmp_path / "two", "plan `ci`", lambda temp: temp > 125, workers=2)
    assert [path.name for path in one] == [path.name for path in two]
    assert [path.read_bytes() for path in one] == [path.read_bytes() for path in two]


@pytest.mark.parametrize("late, early", [("threshold", "swing"), ("swing", "threshold")])
def test_plot_all_keeps_its_order_whatever_finishes_first(tmp_path, monkeypatch, late, early):
    # The late figure is not begun before the early one's file is written, so the early job finishes first
    # on two workers. A job that waits 60 s for the other fails the test instead of hanging it.
    real = plots.figure

    def stand_in(rows, sweep, quantity, run, extrapolated):
        if quantity == late:
            for _ in range(600):
                if (tmp_path / f"{early}_transfer.png").exists():
                    break
                time.sleep(0.1)
            else:
                raise RuntimeError(f"{early}_transfer.png never written")
        return real(rows, sweep, quantity, run, extrapolated)

    monkeypatch.setattr(plots, "figure", stand_in)
    paths = plots.plot_all(transfer_rows(), tmp_path, "plan `ci`", lambda temp: False, workers=2)
    assert [path.name for path in paths] == [f"{quantity}_transfer.png" for quantity in plots.QUANTITIES]
    assert (tmp_path / f"{early}_transfer.png").stat().st_mtime_ns <= (tmp_path / f"{late}_transfer.png").stat().st_mtime_ns
