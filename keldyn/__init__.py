# Keldyn cell library
