# PNG of a cell's layout for review: klayout -zz -r views/picture.py -rd gds=CELL.gds -rd png=CELL.png
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 800)
