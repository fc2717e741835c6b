* top
