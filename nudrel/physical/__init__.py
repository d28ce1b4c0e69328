"""Physical sign-off: GDS from the Magic scripts, DRC (KLayout + Magic), LVS (netgen), extraction, bounding boxes, pitch."""
