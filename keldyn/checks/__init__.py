# Checks of the routed block
