Device cells drawn over their stale copies
==========================================

After a generator option changed, Magic loaded the device cell that the previous build had saved
under the same name and drew the new device over it, so every stripe carried both the old metal
and the new contacts. DRC found 1,600 mcon spacing errors and the extraction still showed the
old capacitance. Fix: layout/sloop_core.py deletes the generated cells before Magic runs again.
