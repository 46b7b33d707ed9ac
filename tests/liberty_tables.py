from wilt.views.liberty_read import LibertyError, arc, attribute, group, groups, table  # noqa: F401
