class RouteError(ValueError):
    pass
