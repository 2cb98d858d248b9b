# Leaf-cell schematic generator
