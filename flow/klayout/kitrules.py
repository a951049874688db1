"""A second kit's rule table and layer map (kits/<KIT>/rules.py) as a module.

    from kitrules import load; K = load("ihp-sg13g2")

The one loader for the klayout.db scripts (ringcheck.py, the test cases'
drawers); raises ValueError naming KIT when the kit has no rules.py.
"""
import importlib.util
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def load(kit):
    path = os.path.join(ROOT, "kits", kit, "rules.py")
    if not os.path.exists(path):
        raise ValueError("KIT %s: no %s" % (kit, path))
    spec = importlib.util.spec_from_file_location("kitrules_" + kit.replace("-", "_"), path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
