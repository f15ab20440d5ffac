# Layout picture for the datasheet: klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd png=CELL.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
