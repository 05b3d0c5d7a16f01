"""The slot pool: locks taken and given back, and a named pool that is missing."""

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import slots  # noqa: E402


class Pool(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.pool = Path(self.folder.name) / "slots"

    def tearDown(self):
        self.folder.cleanup()

    def test_each_slot_taken_once(self):
        slots.make(self.pool, 2)
        with mock.patch.dict(os.environ, {slots.VARIABLE: str(self.pool)}):
            files = slots.pool()
            self.assertEqual(len(files), 2)
            with slots.slot() as first, slots.slot() as second:
                self.assertNotEqual(first, second)
                self.assertIsNone(slots.try_take(files))
            taken = slots.try_take(files)
            self.assertIsNotNone(taken)
            taken.close()

    def test_no_pool_by_hand(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertIsNone(slots.pool())
            with slots.slot() as held:
                self.assertIsNone(held)

    def test_named_pool_without_slots_fails(self):
        self.pool.mkdir()
        with mock.patch.dict(os.environ, {slots.VARIABLE: str(self.pool)}):
            with self.assertRaises(slots.SlotError):
                with slots.slot():
                    pass

    def test_remade_pool_has_the_new_count(self):
        slots.make(self.pool, 5)
        slots.make(self.pool, 3)
        self.assertEqual(sorted(path.name for path in self.pool.iterdir()), ["slot0", "slot1", "slot2"])
        with self.assertRaises(slots.SlotError):
            slots.make(self.pool, 0)


if __name__ == "__main__":
    unittest.main()
