# Keelgap measurement package
