# Layout picture

puts "picture: reading #{$gds}"
view = RBA::LayoutView.new
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout($gds, true)
view.load_layer_props($lyp)
view.max_hier
view.zoom_fit
view.save_image($png, 1000, 680)
puts "picture: wrote #{$png}"
