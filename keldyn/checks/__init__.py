# The project's own checks of the routed block and of the cells' pins
