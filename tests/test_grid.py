"""Grid of every drawn shape"""

import klayout.db as db

from surebridge.tech import GRID


def off_grid(layout):
    """Shapes with a point off the grid, and the number of shapes seen."""
    problems = []
    seen = 0
    for cell in layout.each_cell():
        # check instance placements
        for instance in cell.each_inst():
            disp = instance.trans.disp
            if disp.x % GRID or disp.y % GRID:
                problems.append(f"{cell.name}: instance at {disp}")

        # check every point of every shape
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                seen += 1
                where = f"{cell.name} {info.layer}/{info.datatype}"
                if shape.is_text():
                    points = [shape.text_pos]
                elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
                    polygon = shape.polygon
                    points = list(polygon.each_point_hull())
                    for hole in range(polygon.holes()):
                        points += list(polygon.each_point_hole(hole))
                else:
                    problems.append(f"{where}: unexpected shape {shape}")
                    continue
                bad = [point for point in points if point.x % GRID or point.y % GRID]
                if bad:
                    problems.append(f"{where}: {shape} has {bad[0]} off the grid")
    return problems, seen


def test_drawn_shapes_on_grid(primitive):
    layout = primitive.drawing.layout
    assert layout.dbu == 0.001
    problems, seen = off_grid(layout)
    assert seen > 0, f"{primitive.name} has no shapes"
    assert not problems, "\n".join(problems)


def test_written_shapes_on_grid(primitive, tmp_path):
    path = tmp_path / f"{primitive.name}.gds"
    primitive.drawing.write(path)

    # read the stream back as a user would
    layout = db.Layout()
    layout.read(str(path))
    assert abs(layout.dbu - 0.001) < 1e-12, f"database unit {layout.dbu}"
    problems, seen = off_grid(layout)
    assert seen > 0, f"{path.name} has no shapes"
    assert not problems, "\n".join(problems)


def test_largest_mirror_writes_short_gds_records(tmp_path):
    # 1056 gate fingers on one bar made a poly polygon of 4224 points, whose
    # GDS record is longer than 0x8000 bytes
    import klayout.db as db
    from surebridge.draw import MAX_VERTICES
    from surebridge.primitives.mirror import mirror

    path = tmp_path / "large.gds"
    mirror("nfet_01v8", 0.42, 0.15, 32, [8, 8, 8, 8], 1).drawing.write(path)
    layout = db.Layout()
    layout.read(str(path))
    counts = [shape.polygon.num_points() for index in layout.layer_indexes()
              for shape in layout.top_cell().shapes(index).each() if shape.is_polygon()]
    print(f"largest polygon: {max(counts)} points")
    assert max(counts) <= MAX_VERTICES
