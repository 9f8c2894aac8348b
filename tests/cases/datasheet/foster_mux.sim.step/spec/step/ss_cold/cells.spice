* ota_core, extracted by Magic
