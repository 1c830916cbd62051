# picture of a drawn cell in the kit's layer colours: klayout -b -r layout_plot.py -rd gds=CELL.gds -rd png=CELL.png
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1200)
