# klayout -zz -rd cell=dinqa_column -r doc/layout_png.py, from the project's root, after make
# build/layout/CELL.gds; cell is dinqa_column or dinqa_cdac
import os
import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
height = 800
name = globals().get("cell", "dinqa_column")

view = pya.LayoutView()
view.load_layout(f"build/layout/{name}.gds")
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")


def render(box):
    width = round(height * box.width() / box.height())
    view.zoom_box(box)
    return view.get_image(width, height)


# whole block beside its foot and first two rows
whole = render(pya.DBox(-0.5, -9.5, 13.5, 119.5))
foot = render(pya.DBox(-0.5, -9.5, 13.5, 14.5))

figure = pya.QImage(whole.width() + foot.width() + 20, height, pya.QImage.Format_RGB32)
figure.fill(pya.QColor("#ffffff"))
painter = pya.QPainter(figure)
painter.drawImage(0, 0, whole)
painter.drawImage(whole.width() + 20, 0, foot)
painter.end()
figure.save(f"doc/{name}.png")
