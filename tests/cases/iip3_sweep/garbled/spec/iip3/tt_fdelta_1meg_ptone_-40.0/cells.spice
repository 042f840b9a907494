* sloop_core, extracted by the project
