import json
import pya

layers = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "metal5": (67, 0), "mim": (36, 0), "topmetal1": (126, 0), "nwell": (31, 0),
}

item = json.load(open(spec))
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("no SG13_dev library: set KLAYOUT_PATH to the kit's klayout folder")
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(item["cell"])
device = layout.create_cell(item["pcell"], "SG13_dev", item["params"])
if device is None:
    raise SystemExit("PCell %s refused %s" % (item["pcell"], item["params"]))
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(item["gds"])

summary = {"bbox": list(top.dbbox().to_s().replace(";", ",").strip("()").split(","))}
summary["bbox"] = [float(v) for v in summary["bbox"]]
for name, (number, datatype) in layers.items():
    index = layout.find_layer(number, datatype)
    rects = []
    if index is not None:
        for polygon in pya.Region(top.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox().to_dtype(layout.dbu)
            rects.append([round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)])
    summary[name] = sorted(rects)
json.dump(summary, open(item["json"], "w"), indent=1)
