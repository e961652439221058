import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from test_generator import CASES, ROOT, files_under, make_copy, run_generator

CHECK = ROOT / "rules" / "guard_ring.py"
FOLLOWER = "gontile::mos_array follower_n -leaf nfet_short -leaves 4 -dummies 1"
RINGS = {
    "ring_p_bare": ("gontile::guard_ring ring_p_bare -type p -width 4 -height 3", None, "ptap_piece"),
    "ring_n_bare": ("gontile::guard_ring ring_n_bare -type n -width 4 -height 3", None, "ntap_piece"),
    "ring_p_follower": ("gontile::guard_ring ring_p_follower -type p -cell follower_n -joined B", "follower_n", "ptap_piece"),
}
DOUBLE = "gontile::guard_ring ring_p_double -type p -width 4 -height 3 -contacts 2"


def run_check(*arguments):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, str(CHECK), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


class RingCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        make_copy(cls.folder.name)
        calls = "; ".join([FOLLOWER] + [call for call, _, _ in RINGS.values()] + [DOUBLE])
        cls.message = run_generator(cls.folder.name, calls)
        cls.gds = Path(cls.folder.name) / "build" / "gds"

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def copy_with(self, ring, change):
        layout = db.Layout()
        layout.read(str(self.gds / f"{ring}.gds"))
        change(layout, layout.cell(ring))
        path = Path(self.folder.name) / f"{ring}_changed.gds"
        layout.write(str(path))
        return path

    def test_built(self):
        self.assertIsNone(self.message)
        listed = (self.gds / "rings.list").read_text().split("\n")
        self.assertEqual(listed, ["ring_p_bare", "ring_n_bare", "ring_p_follower follower_n", "ring_p_double", ""])

    def test_rings_pass(self):
        for ring, (_, cell, _) in RINGS.items():
            with self.subTest(ring=ring):
                code, output = run_check(self.gds / f"{ring}.gds", ring, *([cell] if cell else []))
                self.assertEqual(code, 0, output)
                self.assertIn(f"pass {ring}", output)

    def test_cut_ring_fails(self):
        def remove_piece(piece):
            def change(layout, top):
                instance = next(each for each in top.each_inst() if each.cell.name == piece)
                instance.delete()
            return change

        for ring, (_, cell, piece) in RINGS.items():
            with self.subTest(ring=ring):
                path = self.copy_with(ring, remove_piece(piece))
                code, output = run_check(path, ring, *([cell] if cell else []))
                self.assertEqual(code, 1, output)
                self.assertIn(f"fail {ring}: the tap diffusion", output)

    def test_missing_corner_fails(self):
        for ring, (_, cell, piece) in RINGS.items():
            corner = "ntap_corner" if piece == "ntap_piece" else "tap_corner"

            def change(layout, top):
                instance = next(each for each in top.each_inst() if each.cell.name == corner)
                instance.delete()

            with self.subTest(ring=ring):
                code, output = run_check(self.copy_with(ring, change), ring, *([cell] if cell else []))
                self.assertEqual(code, 1, output)
                self.assertIn(f"fail {ring}: the tap diffusion", output)

    def test_piece_without_contacts_fails(self):
        def change(layout, top):
            plain = layout.cell("ptap_piece").dup()
            plain.shapes(layout.layer(66, 44)).clear()
            instance = next(each for each in top.each_inst() if each.cell.name == "ptap_piece")
            instance.cell_index = plain.cell_index()

        code, output = run_check(self.copy_with("ring_p_bare", change), "ring_p_bare")
        self.assertEqual(code, 1, output)
        self.assertIn("the tap diffusion has no contact within 0.6 um", output)

    def test_port_cut_from_ring_fails(self):
        def change(layout, top):
            top.shapes(layout.layer(69, 44)).clear()

        code, output = run_check(self.copy_with("ring_p_bare", change), "ring_p_bare")
        self.assertEqual(code, 1, output)
        self.assertIn("the met3 label R does not reach the met1 loop", output)

    # a ring two contacts wide still closes round one missing piece, and
    # opens only where both of its bands are cut at one place
    def test_double_ring(self):
        code, output = run_check(self.gds / "ring_p_double.gds", "ring_p_double")
        self.assertEqual(code, 0, output)

        def remove(count):
            def change(layout, top):
                pieces = [each for each in top.each_inst() if each.cell.name == "ptap_piece"
                          and each.bbox().width() > each.bbox().height()]
                lowest = min(each.bbox().bottom for each in pieces)
                column = min(each.bbox().left for each in pieces)
                cut = [each for each in pieces if each.bbox().left == column
                       and each.bbox().bottom < lowest + int(1 / layout.dbu)]
                self.assertEqual(len(cut), 2)
                for each in cut[:count]:
                    each.delete()
            return change

        code, output = run_check(self.copy_with("ring_p_double", remove(1)), "ring_p_double")
        self.assertEqual(code, 0, output)
        code, output = run_check(self.copy_with("ring_p_double", remove(2)), "ring_p_double")
        self.assertEqual(code, 1, output)
        self.assertIn("fail ring_p_double: the tap diffusion", output)

    def test_cell_on_the_ring_fails(self):
        def move(layout, top):
            instance = next(each for each in top.each_inst() if each.cell.name == "follower_n")
            instance.transform(db.Trans(db.Point(int(3 / layout.dbu), 0)))

        path = self.copy_with("ring_p_follower", move)
        code, output = run_check(path, "ring_p_follower", "follower_n")
        self.assertEqual(code, 1, output)
        self.assertIn("follower_n has diff outside the hole", output)

    # the follower's device shapes may reach the edge of the hole, not one grid step past it
    def test_cell_at_the_edge_of_the_hole(self):
        layout = db.Layout()
        layout.read(str(self.gds / "ring_p_follower.gds"))
        top = layout.cell("ring_p_follower")
        ring = db.Region(top.begin_shapes_rec(layout.layer(65, 44)))
        ring.min_coherence = True
        loop = next(polygon for polygon in ring.merged().each() if polygon.holes() == 1)
        hole_right = db.Polygon(list(loop.each_point_hole(0))).bbox().right
        follower = layout.cell("follower_n")
        instance = next(each for each in top.each_inst() if each.cell_index == follower.cell_index())
        devices = db.Region()
        for layer in [(65, 20), (65, 44), (66, 20), (64, 20)]:
            devices += db.Region(follower.begin_shapes_rec(layout.layer(*layer)))
        shift = hole_right - devices.transformed(instance.cplx_trans).bbox().right

        for step, code_wanted in [(shift, 0), (shift + 1, 1)]:
            def move(layout, top, step=step):
                placed = next(each for each in top.each_inst() if each.cell.name == "follower_n")
                placed.transform(db.Trans(db.Point(step, 0)))

            path = self.copy_with("ring_p_follower", move)
            code, output = run_check(path, "ring_p_follower", "follower_n")
            self.assertEqual(code, code_wanted, output)

    def test_bad_inputs_fail(self):
        garbled = Path(self.folder.name) / "garbled.gds"
        garbled.write_text("not a stream file\n")
        ring = self.gds / "ring_p_bare.gds"
        for arguments, says in [
            ((Path(self.folder.name) / "missing.gds", "ring_p_bare"), "no GDS"),
            ((garbled, "ring_p_bare"), "not a readable GDS"),
            ((ring, ""), "not a cell name"),
            ((ring, "ring p bare"), "not a cell name"),
            ((ring, "ring_q_bare"), "no cell ring_q_bare"),
            ((ring, "ring_p_bare", "follower_n"), "no cell follower_n"),
        ]:
            with self.subTest(arguments=arguments):
                code, output = run_check(*arguments)
                self.assertEqual(code, 1, output)
                self.assertIn(says, output)
        code, output = run_check(ring)
        self.assertEqual(code, 2, output)
        self.assertIn("usage", output)

    def test_cell_without_devices_fails(self):
        def add_empty(layout, top):
            empty = layout.create_cell("empty_cell")
            empty.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 400, 400))
            top.insert(db.CellInstArray(empty.cell_index(), db.Trans(db.Point(1000, 1000))))

        path = self.copy_with("ring_p_bare", add_empty)
        code, output = run_check(path, "ring_p_bare", "empty_cell")
        self.assertEqual(code, 1, output)
        self.assertIn("empty_cell has no device shapes", output)

    def test_follower_netlist(self):
        built = (Path(self.folder.name) / "build" / "lib" / "ring_p_follower.spice").read_text().split("\n")
        written = (CASES / "ring_p_follower.spice").read_text().split("\n")
        self.assertTrue(written[0].startswith("*"), written[0])
        self.assertEqual(built[1:], written[1:])


class RingParameters(unittest.TestCase):
    # each call builds the follower first, so only the ring's files must be missing
    def test_bad_parameters(self):
        for call, parameter in [
            ("gontile::guard_ring bad_type -type q -width 2 -height 2", "type"),
            ("gontile::guard_ring bad_width -type p -width 0 -height 2", "width"),
            ("gontile::guard_ring bad_height -type p -width 2 -height -1", "height"),
            ("gontile::guard_ring bad_width -type p -width 2.5 -height 2", "width"),
            ("gontile::guard_ring bad_contacts -type n -width 2 -height 2 -contacts 3", "contacts"),
            ("gontile::guard_ring bad_width -type p -cell follower_n -width 4 -joined B", "width"),
            ("gontile::guard_ring bad_joined -type p -cell follower_n -joined X", "joined"),
            ("gontile::guard_ring bad_cell -type p -cell follower_x", "cell"),
            ("gontile::guard_ring {} -type p -width 2 -height 2", "name"),
            ("gontile::guard_ring bad_width -type n -width 1 -height 2", "width"),
            ("gontile::guard_ring bad_width -type p -width 010 -height 2", "width"),
            ("gontile::guard_ring bad_height -type p -width 2 -height 0x3", "height"),
            ("gontile::guard_ring ptap_piece -type p -width 2 -height 2", "name"),
            ("gontile::guard_ring follower_n -type p -cell follower_n -joined B", "name"),
            ("gontile::mim mim_small -rows 2 -columns 2 -used 1; gontile::guard_ring bad_cell -type p -cell mim_small", "spine"),
        ]:
            with self.subTest(call=call), tempfile.TemporaryDirectory() as folder:
                make_copy(folder)
                self.assertIsNone(run_generator(folder, FOLLOWER))
                *built, call = call.split("; ")
                for each in built:
                    self.assertIsNone(run_generator(folder, each))
                before = sorted(files_under(Path(folder) / "build"))
                message = run_generator(folder, call)
                self.assertIsNotNone(message, "the generator built a ring")
                self.assertNotIn("\n", message)
                self.assertRegex(message, rf"\b{parameter}\b")
                self.assertEqual(sorted(files_under(Path(folder) / "build")), before)


    # the least hole that holds the follower builds, one pitch less does not
    def test_hole_at_its_limit(self):
        with tempfile.TemporaryDirectory() as folder:
            make_copy(folder)
            self.assertIsNone(run_generator(folder, FOLLOWER))
            for parameter in ("width", "height"):
                message = run_generator(folder, f"gontile::guard_ring probe -type p -cell follower_n -joined B -{parameter} 1")
                least = int(re.search(r"at least (\d+) pitches", message).group(1))
                message = run_generator(folder, f"gontile::guard_ring short -type p -cell follower_n -joined B -{parameter} {least - 1}")
                self.assertRegex(message, rf"\b{parameter}\b.*at least {least}")
                self.assertIsNone(run_generator(folder, f"gontile::guard_ring fits_{parameter} -type p -cell follower_n -joined B -{parameter} {least}"))

    # an n-well loop closes from 2 pitches on, and holds a pfet in its own well
    def test_n_ring_sizes(self):
        with tempfile.TemporaryDirectory() as folder:
            make_copy(folder)
            calls = ("gontile::guard_ring ring_n_small -type n -width 2 -height 2; "
                     "gontile::mos_array check_pfet_long -leaf pfet_long -leaves 1 -dummies 0; "
                     "gontile::guard_ring ring_n_pfet -type n -cell check_pfet_long")
            self.assertIsNone(run_generator(folder, calls))
            gds = Path(folder) / "build" / "gds"
            code, output = run_check(gds / "ring_n_small.gds", "ring_n_small")
            self.assertEqual(code, 0, output)
            code, output = run_check(gds / "ring_n_pfet.gds", "ring_n_pfet", "check_pfet_long")
            self.assertEqual(code, 0, output)


if __name__ == "__main__":
    unittest.main()
